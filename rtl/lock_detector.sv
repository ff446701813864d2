// ============================================================================
// lock_detector.sv : divider count lock and loss-of-lock detection
// ============================================================================
`timescale 1ns/1ps

module lock_detector (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        last_gear,
  input  logic        first_gear,
  input  logic        trained,
  input  logic [11:0] edges,
  input  logic        early,
  input  logic        skip,
  input  logic        clamped,
  output logic        lock,
  output logic        loss,
  output logic        drop
);

  // ---------------------------------------------------------------- settings
  localparam int WINDOW    = 256;
  localparam int TOLERANCE = 1;
  localparam int PART      = 64;
  localparam int BOUND     = 24;
  localparam int SIGN_RUN   = 32;
  localparam int LADDER_RUN = 16;
  localparam int LOSS_RUN   = 64;

  logic [8:0]        timer;
  logic [11:0]       snapshot, count;
  logic              counting, good, last_early, bounded, dropped, passed;
  logic              repeated, persists, part_bounded;
  logic [6:0]        same;
  logic signed [7:0] part_sum, part_next;

  assign count = edges - snapshot;
  assign good  = count >= 12'(WINDOW - TOLERANCE) && count <= 12'(WINDOW + TOLERANCE);

  assign repeated     = run && early == last_early;
  assign persists     = repeated && dropped && first_gear && same == 7'(LOSS_RUN - 1);
  assign part_next    = skip ? part_sum : early ? part_sum - 8'sd1 : part_sum + 8'sd1;
  assign part_bounded = part_next <= 8'(BOUND) && part_next >= -8'(BOUND);

  // ---------------------------------------------------------------- count windows
  // The window starts when the last gear is reached and starts again
  // whenever the filter leaves that gear before lock. A window passes when
  // its count is good and the sign sum of every 64-cycle part lies within
  // BOUND, because the count alone takes a phase drifting by nanoseconds as
  // good. The windows run beside LMS training, and lock waits for a passed
  // window and the trained flag together.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer    <= 9'd0;
      snapshot <= 12'd0;
      counting <= 1'b0;
      lock     <= 1'b0;
      loss     <= 1'b0;
      part_sum <= 8'sd0;
      bounded  <= 1'b0;
      passed   <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (!run) begin
        timer    <= 9'd0;
        counting <= 1'b0;
        lock     <= 1'b0;
        passed   <= 1'b0;
      end else if (clamped || persists) begin
        lock     <= 1'b0;
        loss     <= 1'b1;
        counting <= 1'b0;
        passed   <= 1'b0;
      end else if (!counting) begin
        if (last_gear) begin
          snapshot <= edges;
          timer    <= 9'd1;
          counting <= 1'b1;
          part_sum <= 8'sd0;
          bounded  <= 1'b1;
        end
      end else if (!lock && !last_gear) begin
        counting <= 1'b0;
        passed   <= 1'b0;
      end else if (timer == 9'(WINDOW)) begin
        snapshot <= edges;
        timer    <= 9'd1;
        part_sum <= 8'sd0;
        bounded  <= 1'b1;
        if (lock && !good) begin
          lock     <= 1'b0;
          loss     <= 1'b1;
          counting <= 1'b0;
          passed   <= 1'b0;
        end else if (!lock) begin
          passed <= good && bounded && part_bounded;
          if (good && bounded && part_bounded && trained)
            lock <= 1'b1;
        end
      end else begin
        timer <= timer + 9'd1;
        if (timer[5:0] == 6'd0) begin
          part_sum <= 8'sd0;
          bounded  <= bounded && part_bounded;
        end else begin
          part_sum <= part_next;
        end
        if (passed && trained)
          lock <= 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------- equal signs
  // A run of SIGN_RUN equal signs in the last gear steps the filter back one
  // gear, in lock or not, and each further LADDER_RUN of the same run steps it
  // back another, so that a ring step of 1,500 ppm (a 50 mV supply step) is
  // ridden without a new search. Lock is lost if the run goes on for LOSS_RUN
  // in gear 1.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_early <= 1'b0;
      same       <= 7'd0;
      dropped    <= 1'b0;
      drop       <= 1'b0;
    end else begin
      last_early <= early;
      drop       <= 1'b0;
      if (!repeated) begin
        same    <= 7'd1;
        dropped <= 1'b0;
      end else if (!first_gear && ((last_gear && same == 7'(SIGN_RUN - 1)) ||
                                   (dropped && same == 7'(LADDER_RUN - 1)))) begin
        same    <= 7'd0;
        drop    <= 1'b1;
        dropped <= 1'b1;
      end else if (persists) begin
        dropped <= 1'b0;
      end else if (same < 7'(LOSS_RUN - 1)) begin
        same <= same + 7'd1;
      end
    end
  end

endmodule

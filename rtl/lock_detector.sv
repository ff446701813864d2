// ============================================================================
// lock_detector.sv : divider count lock and loss-of-lock detection
// ============================================================================
`timescale 1ns/1ps

module lock_detector (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        ready,
  input  logic [11:0] edges,
  input  logic        early,
  input  logic        clamped,
  output logic        lock,
  output logic        loss,
  output logic        drop
);

  // ---------------------------------------------------------------- settings
  localparam int WINDOW    = 256;
  localparam int TOLERANCE = 1;
  localparam int SIGN_RUN  = 32;
  localparam int STEADY    = 16;

  logic [8:0]  timer;
  logic [11:0] snapshot, count;
  logic        counting, good, last_early, steady;
  logic [5:0]  same;

  assign count = edges - snapshot;
  assign good  = count >= 12'(WINDOW - TOLERANCE) && count <= 12'(WINDOW + TOLERANCE);

  // ---------------------------------------------------------------- count windows
  // Lock also needs a window in which no STEADY signs in a row were alike.
  // The count alone takes a phase drifting by nanoseconds as good.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer    <= 9'd0;
      snapshot <= 12'd0;
      counting <= 1'b0;
      lock     <= 1'b0;
      loss     <= 1'b0;
      steady   <= 1'b0;
    end else begin
      if (timer == 9'(WINDOW) || !counting)
        steady <= 1'b1;
      else if (same >= 6'(STEADY - 1))
        steady <= 1'b0;

      loss <= 1'b0;
      if (!run) begin
        timer    <= 9'd0;
        counting <= 1'b0;
        lock     <= 1'b0;
      end else if (lock && clamped) begin
        lock     <= 1'b0;
        loss     <= 1'b1;
        counting <= 1'b0;
      end else if (!counting) begin
        if (ready) begin
          snapshot <= edges;
          timer    <= 9'd1;
          counting <= 1'b1;
        end
      end else if (timer == 9'(WINDOW)) begin
        snapshot <= edges;
        timer    <= 9'd1;
        counting <= lock || ready;
        if (lock && !good) begin
          lock     <= 1'b0;
          loss     <= 1'b1;
          counting <= 1'b0;
        end else if (ready && good && steady) begin
          lock <= 1'b1;
        end
      end else begin
        timer <= timer + 9'd1;
      end
    end
  end

  // ---------------------------------------------------------------- equal signs
  // A run of equal signs in lock only steps the filter back to gear 2.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_early <= 1'b0;
      same       <= 6'd0;
      drop       <= 1'b0;
    end else begin
      last_early <= early;
      drop       <= 1'b0;
      if (!run || early != last_early) begin
        same <= 6'd1;
      end else if (same == 6'(SIGN_RUN - 1) && lock) begin
        same <= 6'd0;
        drop <= 1'b1;
      end else if (same < 6'(SIGN_RUN - 1)) begin
        same <= same + 6'd1;
      end
    end
  end

endmodule

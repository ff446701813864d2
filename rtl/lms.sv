// ============================================================================
// lms.sv : sign-sign LMS of the DTC gain
// ============================================================================
`timescale 1ns/1ps

module lms (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [12:0]       start_gain,
  input  logic              seeding,
  input  logic [12:0]       seed_gain,
  input  logic              restart,
  input  logic              adapt,
  input  logic              fraction_zero,
  input  logic              last_gear,
  input  logic              early,
  input  logic [15:0]       residue,
  input  logic signed [1:0] period,
  output logic [12:0]       gain,
  output logic              trained,
  output logic              pattern
);

  // ---------------------------------------------------------------- settings
  localparam int          TRACK_BITS   = 3;
  localparam logic [12:0] COARSE_STEP  = 13'd16;
  localparam logic [12:0] FINE_STEP    = 13'd2;
  localparam int          STILL_LIMIT  = 16;
  localparam int          TRAIN_CYCLES = 512;
  localparam int          WINDOW       = 32;
  localparam int          BALANCE      = 8;

  logic [15:0]       residue_last;
  logic              early_last;
  logic [4:0]        still;
  logic              moved, frozen, update, up, upper;
  logic              training, informative, fine_stage;
  logic [12:0]       step;
  logic [TRACK_BITS-1:0] gain_low;
  logic [15:0]       track, track_next;
  logic [5:0]        count;
  logic signed [6:0] sum, sum_next;
  logic [9:0]        train_count;

  assign moved  = residue != residue_last;
  assign frozen = fraction_zero || still >= 5'(STILL_LIMIT);

  // While training, only the signs of training periods count. The loop keeps
  // the other cycles about the trip point, so a training period's sign shows
  // the gain error. Afterwards the residue alone steers the gain, by an eighth
  // of its LSB, because whole-LSB steps let the gain wander by about 2 % and
  // its sawtooth set the fractional spur near integer ratios.
  // Below the last gear the loop's own pull-in can move the phase by more than
  // the gain error does, so a training sign counts there only where it
  // differs from the plain sign before it.
  assign training    = adapt && !trained && !fraction_zero;
  assign informative = training && period != 2'sd0 && (last_gear || early != early_last);
  assign update      = informative || (adapt && trained && moved && !frozen);
  assign step        = fine_stage ? FINE_STEP : COARSE_STEP;

  // A gain that is too small leaves the divider edge early for a residue in
  // the upper half and late in the lower half, so agreement of the two signs
  // raises the gain. A training period moves the residue by a whole period,
  // which puts one taken later (period 1) in the lower half.
  assign upper = (period == 2'sd0) ? residue[15] : period == -2'sd1;
  assign up    = early == upper;

  assign track      = {gain, gain_low};
  assign track_next = up ? ((track == 16'hFFFF) ? track : track + 16'd1)
                         : ((track == 16'd0) ? track : track - 16'd1);

  // ---------------------------------------------------------------- gain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain         <= 13'd1900;
      gain_low     <= '0;
      residue_last <= 16'd0;
      early_last   <= 1'b0;
      still        <= 5'd0;
    end else begin
      residue_last <= residue;
      early_last   <= early;
      if (moved)
        still <= 5'd0;
      else if (still < 5'(STILL_LIMIT))
        still <= still + 5'd1;

      if (load) begin
        gain     <= start_gain;
        gain_low <= '0;
      end else if (seeding) begin
        // while the step trim runs, the gain follows the trimmed step
        gain     <= seed_gain;
        gain_low <= '0;
      end else if (update && training) begin
        gain_low <= '0;
        if (up)
          gain <= (gain > 13'h1FFF - step) ? 13'h1FFF : gain + step;
        else
          gain <= (gain < step) ? 13'd0 : gain - step;
      end else if (update)
        {gain, gain_low} <= track_next;
    end
  end

  // ---------------------------------------------------------------- training
  // Updates are summed over windows of WINDOW. A balanced window ends the
  // coarse steps, a second balanced window of fine steps ends training, and
  // never before TRAIN_CYCLES. A gain far off moves every update the same
  // way and cannot balance a window. With F = 0 the gain carries no weight,
  // so only the cycle count is waited out.
  assign sum_next = up ? sum + 7'sd1 : sum - 7'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count       <= 6'd0;
      sum         <= 7'sd0;
      fine_stage  <= 1'b0;
      train_count <= 10'd0;
      trained     <= 1'b0;
    end else if (restart || load) begin
      count       <= 6'd0;
      sum         <= 7'sd0;
      fine_stage  <= 1'b0;
      train_count <= 10'd0;
      trained     <= 1'b0;
    end else if (adapt && !trained) begin
      if (train_count < 10'(TRAIN_CYCLES - 1))
        train_count <= train_count + 10'd1;
      if (fraction_zero) begin
        if (train_count == 10'(TRAIN_CYCLES - 1))
          trained <= 1'b1;
      end else if (informative) begin
        if (count == 6'(WINDOW - 1)) begin
          count <= 6'd0;
          sum   <= 7'sd0;
          if (sum_next <= 7'(BALANCE) && sum_next >= -7'(BALANCE)) begin
            fine_stage <= 1'b1;
            if (fine_stage && train_count == 10'(TRAIN_CYCLES - 1))
              trained <= 1'b1;
          end
        end else begin
          count <= count + 6'd1;
          sum   <= sum_next;
        end
      end
    end
  end

  assign pattern = training;

endmodule

// ============================================================================
// accumulator.sv : first-order fraction accumulator and modulus
// ============================================================================
`timescale 1ns/1ps

module accumulator (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic signed [1:0] period,
  input  logic [4:0]        n_integer,
  input  logic [15:0]       fraction,
  output logic [15:0]       residue,
  output logic [4:0]        div_p
);

  localparam logic signed [6:0] MODULUS_LOW  = 7'sd8;
  localparam logic signed [6:0] MODULUS_HIGH = 7'sd31;

  logic              carry, carry_held;
  logic [15:0]       base, state, state_next;
  logic signed [1:0] period_last;
  logic signed [6:0] modulus;

  // While open the accumulator is parked one step past all ones. The divider
  // edge at restart then belongs to residue FFFF, whose DTC code is exactly the
  // offset the open loop already holds, so hand-over adds no phase step.
  assign base                = run ? state : 16'hFFFF;
  assign {carry, state_next} = {1'b0, base} + {1'b0, fraction};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= 16'hFFFF;
      carry_held  <= 1'b0;
      period_last <= 2'sd0;
    end else begin
      state       <= state_next;
      carry_held  <= carry;
      period_last <= period;
    end
  end

  assign residue = state;

  // ---------------------------------------------------------------- modulus
  // A training period moves this cycle's divider edge by one ring period and
  // the next one back, in step with the DTC code of the same residue. The
  // sum is held to the divider's range, which only a ratio outside the ring's
  // reach can leave (N = 30 with a carry, or N below 8).
  assign modulus = 7'(n_integer) + 7'(carry_held) + 7'(period) - 7'(period_last);

  // Modulus is launched half a cycle after the carry, clear of the divider
  // edge that lands near the rising reference edge in lock.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      div_p <= 5'd17;
    else if (modulus < MODULUS_LOW)
      div_p <= MODULUS_LOW[4:0];
    else if (modulus > MODULUS_HIGH)
      div_p <= MODULUS_HIGH[4:0];
    else
      div_p <= 5'(modulus);
  end

endmodule

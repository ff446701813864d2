// ============================================================================
// dsm.sv : fine word split and second-order dither modulator
// ============================================================================
`timescale 1ns/1ps

module dsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] word_up,
  input  logic [11:0] word_down,
  input  logic        select_down,
  input  logic        damped,
  output logic [5:0]  dac_code,
  output logic        dither
);

  localparam logic signed [10:0] ERROR_MAX = 11'sd1023;
  localparam logic signed [10:0] ERROR_MIN = -11'sd1023;

  logic                     alternate;
  logic signed [10:0]       error_1, error_2;
  logic signed [13:0]       feedback;
  logic [5:0]               code_up, code_down;
  logic                     bit_up, bit_down;
  logic signed [10:0]       error_up, error_down;

  // ---------------------------------------------------------------- one step
  // Offset the word by +16 or -16 LSB, split it, and quantise the low six
  // bits with error feedback into one DAC unit. The result packs the DAC
  // code, the unit and the new error.
  function automatic logic [17:0] modulate (
    input logic [11:0]        word,
    input logic               plus,
    input logic signed [13:0] shaped
  );
    logic signed [13:0] shifted;
    logic signed [13:0] level;
    logic signed [13:0] remainder;
    logic signed [10:0] residual;
    logic               unit;

    shifted = $signed({2'b00, word}) + (plus ? 14'sd16 : -14'sd16);
    if (shifted < 0)
      shifted = 14'sd0;
    else if (shifted > 14'sd4095)
      shifted = 14'sd4095;

    level     = $signed({8'd0, shifted[5:0]}) + shaped;
    unit      = (level >= 14'sd32);
    remainder = unit ? level - 14'sd64 : level;

    // Error is held to 11 bits to avoid wrapping when the word sits on a rail.
    if (remainder > 14'(ERROR_MAX))
      residual = ERROR_MAX;
    else if (remainder < 14'(ERROR_MIN))
      residual = ERROR_MIN;
    else
      residual = 11'(remainder);

    return {shifted[11:6], unit, residual};
  endfunction

  // A single dither unit cannot follow the swings that (1 - z^-1)^2 asks of
  // it, so its error grew to 2.5 units and the phase wandered by up to 75 ps
  // over the 64 low-bit values in the model. The damped transfer
  // (1 - z^-1)(1 - z^-1/2) keeps the error within one unit. The double zero
  // stays selectable for the settling run on transistors, which does not
  // lock through the gears with the damped one.
  assign feedback = damped ? (14'(error_1) * 14'sd3 - 14'(error_2)) >>> 1
                           : 14'(error_1) * 14'sd2 - 14'(error_2);

  assign {code_up,   bit_up,   error_up}   = modulate(word_up,   alternate, feedback);
  assign {code_down, bit_down, error_down} = modulate(word_down, alternate, feedback);

  // ---------------------------------------------------------------- registers
  // The modulator has no latency of its own, so the DAC code is registered on
  // the same edge as its unit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      alternate <= 1'b0;
      error_1   <= 11'sd0;
      error_2   <= 11'sd0;
      dac_code  <= 6'd0;
      dither    <= 1'b0;
    end else begin
      alternate <= ~alternate;
      error_2   <= error_1;
      error_1   <= select_down ? error_down : error_up;
      dac_code  <= select_down ? code_down  : code_up;
      dither    <= select_down ? bit_down   : bit_up;
    end
  end

endmodule

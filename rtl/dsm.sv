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
  input  logic [5:0]  integral_low,
  output logic [5:0]  dac_code,
  output logic        dither
);

  // The errors stay within one unit (64) at every word, so the clip to
  // 11 bits never acts. It keeps a word held on a rail from wrapping them.
  localparam logic signed [10:0] ERROR_MAX = 11'sd1023;
  localparam logic signed [10:0] ERROR_MIN = -11'sd1023;
  localparam logic signed [13:0] ALTERNATION = 14'sd24;
  localparam logic [5:0]         SPREAD_ON   = 6'd12;
  localparam logic [5:0]         SPREAD_OFF  = 6'd20;

  logic                     alternate, spread;
  logic signed [10:0]       error_1, error_2;
  logic signed [13:0]       feedback;
  logic [5:0]               code_up, code_down;
  logic                     bit_up, bit_down;
  logic signed [10:0]       error_up, error_down;

  // ---------------------------------------------------------------- one step
  // Offset the word by +24 or -24 LSB on alternate cycles while spread is
  // set, split it, and quantise the low six bits with the shaped error into
  // one DAC unit. The result packs the DAC code, the unit and the new error.
  function automatic logic [17:0] modulate (
    input logic [11:0]        word,
    input logic               plus,
    input logic               offset,
    input logic signed [13:0] shaped
  );
    logic signed [13:0] shifted;
    logic signed [13:0] level;
    logic signed [13:0] remainder;
    logic signed [10:0] residual;
    logic               unit;

    shifted = $signed({2'b00, word}) + (!offset ? 14'sd0 : plus ? ALTERNATION : -ALTERNATION);
    if (shifted < 0)
      shifted = 14'sd0;
    else if (shifted > 14'sd4095)
      shifted = 14'sd4095;

    level     = $signed({8'd0, shifted[5:0]}) + shaped;
    unit      = (level >= 14'sd32);
    remainder = unit ? level - 14'sd64 : level;

    if (remainder > 14'(ERROR_MAX))
      residual = ERROR_MAX;
    else if (remainder < 14'(ERROR_MIN))
      residual = ERROR_MIN;
    else
      residual = 11'(remainder);

    return {shifted[11:6], unit, residual};
  endfunction

  // Noise transfer (1 - z^-1)(1 - z^-1/2). The halving floors.
  assign feedback = (14'(error_1) * 14'sd3 - 14'(error_2)) >>> 1;

  assign {code_up,   bit_up,   error_up}   = modulate(word_up,   alternate, spread, feedback);
  assign {code_down, bit_down, error_down} = modulate(word_down, alternate, spread, feedback);

  // ---------------------------------------------------------------- spread
  // Near a unit edge the low bits alone would thin the unit's pulses out, so
  // the offset is turned on there, from the integrator's low bits with
  // hysteresis. It changes only after the second cycle of a pair, which
  // keeps the offsets cancelling.
  logic near_edge, far_from_edge;

  assign near_edge     = integral_low < SPREAD_ON || integral_low > 6'd63 - SPREAD_ON;
  assign far_from_edge = integral_low >= SPREAD_OFF && integral_low <= 6'd63 - SPREAD_OFF;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      spread <= 1'b0;
    else if (alternate && near_edge)
      spread <= 1'b1;
    else if (alternate && far_from_edge)
      spread <= 1'b0;
  end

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

// ============================================================================
// dtc_map.sv : residue to DTC coarse tap and fine load
// ============================================================================
`timescale 1ns/1ps

module dtc_map (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [15:0] residue,
  input  logic [12:0] gain,
  input  logic [6:0]  step,
  input  logic [8:0]  offset,
  input  logic        slot,
  input  logic        borrow,
  output logic signed [1:0] period,
  output logic        borrow_now,
  output logic [2:0]  coarse,
  output logic [5:0]  fine,
  output logic        borrowed
);

  logic [15:0] complement;
  logic [28:0] product;
  logic [9:0]  scaled;
  logic [10:0] linear, linear_used;
  logic signed [30:0] product_later, product_earlier;
  logic signed [11:0] linear_later, linear_earlier;
  logic        fits_later, fits_earlier, upper;
  logic [6:0]  divisor;
  logic        saturated;
  logic [2:0]  quotient, tap;
  logic [10:0] remainder_2, remainder_1;
  logic [5:0]  remainder_0;
  logic [5:0]  load;
  logic [6:0]  raised;

  // ---------------------------------------------------------------- linear code
  // gain carries 4 fraction bits and the residue 16, so the product is scaled
  // by 2^-20 with rounding. An open loop maps as residue FFFF, giving the offset.
  assign complement = run ? ~residue : 16'd0;
  assign product    = gain * complement;
  assign scaled     = 10'((30'(product) + 30'h80000) >> 20);
  assign linear     = {2'b00, offset} + {1'b0, scaled};

  // ---------------------------------------------------------------- training period
  // In a training slot the code moves by one ring period (the gain itself),
  // later for a residue in the upper half and earlier for one in the lower
  // half, and only where the moved code stays inside the eight taps.
  assign product_later   = 31'(product) + 31'({gain, 16'd0});
  assign product_earlier = 31'(product) - 31'({gain, 16'd0});
  assign linear_later    = 12'(offset) + 12'((product_later + 31'sh80000) >>> 20);
  assign linear_earlier  = 12'(offset) + 12'((product_earlier + 31'sh80000) >>> 20);
  assign fits_later      = linear_later < 12'(divisor) * 12'sd8;
  assign fits_earlier    = linear_earlier >= 12'sd0;
  assign upper           = residue[15];

  always_comb begin
    period      = 2'sd0;
    linear_used = linear;
    if (slot && run && !borrow && upper && fits_later) begin
      period      = 2'sd1;
      linear_used = 11'(linear_later);
    end else if (slot && run && !borrow && !upper && fits_earlier) begin
      period      = -2'sd1;
      linear_used = 11'(linear_earlier);
    end
  end

  // ---------------------------------------------------------------- divide by K
  // A step of 0 or above 64 is taken as 64.
  assign divisor = (step == 7'd0 || step > 7'd64) ? 7'd64 : step;

  assign saturated    = linear_used >= 11'(divisor) * 11'd8;
  assign quotient[2]  = linear_used >= 11'(divisor) * 11'd4;
  assign remainder_2  = quotient[2] ? linear_used - 11'(divisor) * 11'd4 : linear_used;
  assign quotient[1]  = remainder_2 >= 11'(divisor) * 11'd2;
  assign remainder_1  = quotient[1] ? remainder_2 - 11'(divisor) * 11'd2 : remainder_2;
  assign quotient[0]  = remainder_1 >= 11'(divisor);
  assign remainder_0  = 6'(quotient[0] ? remainder_1 - 11'(divisor) : remainder_1);

  // ---------------------------------------------------------------- borrow
  // In a slot of the step trim the same linear code is taken one tap down
  // with the step added to the fine load, where the fine bank reaches it.
  assign raised     = {1'b0, remainder_0} + divisor;
  assign borrow_now = slot && run && borrow && !saturated && quotient != 3'd0 && raised <= 7'd63;

  assign tap  = saturated ? 3'd7 : borrow_now ? quotient - 3'd1 : quotient;
  assign load = saturated ? 6'(divisor - 7'd1) : borrow_now ? raised[5:0] : remainder_0;

  // ---------------------------------------------------------------- output
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse   <= 3'd0;
      fine     <= 6'd0;
      borrowed <= 1'b0;
    end else begin
      coarse   <= tap;
      fine     <= load;
      borrowed <= borrow_now;
    end
  end

endmodule

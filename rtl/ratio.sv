// ============================================================================
// ratio.sv : sequential signed division with rounding
// ============================================================================
`timescale 1ns/1ps

module ratio (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [17:0] numerator,
  input  logic        [12:0] denominator,
  output logic               done,
  output logic signed [11:0] quotient
);

  // Rounds half away from zero as floor((2|n| + d) / 2d) with the sign of n,
  // one quotient bit a cycle, so the result comes BITS + 1 cycles after start.
  localparam int BITS = 19;

  logic [BITS-1:0] dividend, result, final_result;
  logic [13:0]     divisor;
  logic [14:0]     remainder, trial;
  logic [4:0]      bit_count;
  logic            negative, busy, fits;
  logic [17:0]     magnitude;
  logic [11:0]     limited;

  assign magnitude    = numerator[17] ? 18'(-numerator) : 18'(numerator);
  assign trial        = {remainder[13:0], dividend[BITS-1]};
  assign fits         = trial >= {1'b0, divisor};
  assign final_result = {result[BITS-2:0], fits};
  assign limited      = (final_result > 19'd2047) ? 12'd2047 : final_result[11:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dividend  <= '0;
      result    <= '0;
      divisor   <= '0;
      remainder <= '0;
      bit_count <= '0;
      negative  <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      quotient  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        dividend  <= {magnitude, 1'b0} + BITS'(denominator);
        divisor   <= {denominator, 1'b0};
        negative  <= numerator[17];
        remainder <= '0;
        result    <= '0;
        bit_count <= 5'(BITS);
        busy      <= 1'b1;
      end else if (busy) begin
        remainder <= fits ? trial - {1'b0, divisor} : trial;
        result    <= final_result;
        dividend  <= dividend << 1;
        bit_count <= bit_count - 5'd1;
        if (bit_count == 5'd1) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= negative ? -$signed(limited) : $signed(limited);
        end
      end
    end
  end

endmodule

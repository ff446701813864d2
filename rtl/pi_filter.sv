// ============================================================================
// pi_filter.sv : gear-shifted bang-bang proportional-integral filter
// ============================================================================
`timescale 1ns/1ps

module pi_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        active,
  input  logic        early,
  input  logic        skip,
  input  logic [11:0] preset_word,
  input  logic [2:0]  gear_start,
  input  logic [2:0]  gear_hold,
  input  logic        gear_drop,
  input  logic        strict,
  output logic [11:0] word_up,
  output logic [11:0] word_down,
  output logic [2:0]  gear,
  output logic [11:0] integral_word,
  output logic        clamped,
  output logic        settled
);

  // ---------------------------------------------------------------- limits
  // Integrator in fine LSB with 6 fraction bits, held 16 LSB inside the rails.
  localparam logic [17:0] INTEGRAL_LOW  = 18'd16   << 6;
  localparam logic [17:0] INTEGRAL_HIGH = 18'd4079 << 6;
  localparam int          WINDOW        = 32;
  localparam int          BALANCE       = 4;
  localparam int          CROSSINGS     = 3;
  localparam logic [2:0]  LAST_GEAR     = 3'd5;

  logic [17:0]       integral;
  logic [17:0]       integral_up, integral_down;
  logic [17:0]       ki;
  logic [12:0]       kp;
  logic [12:0]       sum_up, sum_down;
  logic [4:0]        window_count;
  logic signed [6:0] sign_sum, sign_sum_next;
  logic              balanced, early_last, crossing;
  logic [4:0]        crossings;

  // ---------------------------------------------------------------- gains
  // Ki in 1/64 LSB. Ki times a latency of 4.2 cycles stays below Kp/4.
  always_comb begin
    case (gear)
      3'd1:    begin kp = 13'd32; ki = 18'd112; end
      3'd2:    begin kp = 13'd16; ki = 18'd56;  end
      3'd3:    begin kp = 13'd8;  ki = 18'd28;  end
      3'd4:    begin kp = 13'd4;  ki = 18'd14;  end
      default: begin kp = 13'd2;  ki = 18'd4;   end
    endcase
  end

  // ---------------------------------------------------------------- candidates
  // Both sign outcomes are prepared from the state, so the sign captured on
  // the falling edge only steers a multiplexer in the half cycle that is left.
  assign integral_up   = (integral > INTEGRAL_HIGH - ki) ? INTEGRAL_HIGH : integral + ki;
  assign integral_down = (integral < INTEGRAL_LOW + ki)  ? INTEGRAL_LOW  : integral - ki;

  assign sum_up   = {1'b0, integral_up[17:6]} + kp;
  assign sum_down = {1'b0, integral_down[17:6]} - kp;

  assign word_up   = !active ? preset_word : sum_up[12]   ? 12'd4095 : sum_up[11:0];
  assign word_down = !active ? preset_word : sum_down[12] ? 12'd0    : sum_down[11:0];

  // ---------------------------------------------------------------- shift entry
  // The integrator enters the next gear at the mean of the whole fine word,
  // integral and proportional, over the balanced window that shifts it. Over
  // such a window that mean is the lock word.
  logic signed [24:0] window_sum, total_up, total_down, mean_up, mean_down;
  logic signed [24:0] kp_scaled;
  logic               shift;

  assign kp_scaled  = 25'(kp) <<< 6;
  assign total_up   = window_sum + 25'(integral_up) + kp_scaled;
  assign total_down = window_sum + 25'(integral_down) - kp_scaled;
  assign mean_up    = total_up >>> 5;
  assign mean_down  = total_down >>> 5;
  assign shift      = run && !skip && window_count == 5'(WINDOW - 1) && balanced && gear < LAST_GEAR &&
                      gear_hold == 3'd0 && !gear_drop;

  function automatic logic [17:0] limit(input logic signed [24:0] mean);
    if (mean < $signed(25'(INTEGRAL_LOW)))
      return INTEGRAL_LOW;
    else if (mean > $signed(25'(INTEGRAL_HIGH)))
      return INTEGRAL_HIGH;
    else
      return mean[17:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      window_sum <= '0;
    else if (!run || !active || gear_drop || (window_count == 5'(WINDOW - 1) && !skip))
      window_sum <= '0;
    else if (!skip)
      window_sum <= early ? total_down : total_up;
  end

  // ---------------------------------------------------------------- integrator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integral <= {12'd2048, 6'd0};
    else if (!active)
      integral <= {preset_word, 6'd0};
    else if (shift)
      integral <= limit(early ? mean_down : mean_up);
    else
      integral <= early ? integral_down : integral_up;
  end

  assign integral_word = integral[17:6];
  assign clamped       = integral == INTEGRAL_LOW || integral == INTEGRAL_HIGH;

  // ---------------------------------------------------------------- gear shift
  // A non-zero gear_start is a test override: the filter closes in that gear
  // instead of gear 1, with the integrator at the preset word as usual. A
  // non-zero gear_hold keeps the filter in that gear while closed, with the
  // windows still summed for settled, and gear_drop steps it back one gear
  // with a fresh window.
  // Signs are summed over windows of 32 signs. A window with at most 18
  // signs alike counts as balanced and moves the filter one gear on. A
  // skipped sign, that of a training period, leaves the window as it was.
  assign sign_sum_next = early ? sign_sum - 7'sd1 : sign_sum + 7'sd1;
  assign crossing      = !skip && window_count != 5'd0 && early != early_last;
  assign balanced      = (sign_sum_next <= 7'(BALANCE)) && (sign_sum_next >= -7'(BALANCE)) &&
                         (!strict || crossings + 5'(crossing) >= 5'(CROSSINGS));

  // A phase ramp through zero balances a window with one sign change, so the
  // sequencer's loop also needs CROSSINGS changes of sign in the window, which
  // only a limit cycle about the trip point gives. The manual path keeps the
  // balance rule alone.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_last <= 1'b0;
      crossings  <= 5'd0;
    end else begin
      if (!skip)
        early_last <= early;
      if (!run || !active || gear_drop || (window_count == 5'(WINDOW - 1) && !skip))
        crossings <= 5'd0;
      else if (crossing && crossings != 5'd31)
        crossings <= crossings + 5'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gear         <= 3'd0;
      window_count <= 5'd0;
      sign_sum     <= 7'sd0;
    end else if (!run) begin
      gear         <= 3'd0;
      window_count <= 5'd0;
      sign_sum     <= 7'sd0;
    end else if (!active) begin
      gear         <= (gear_hold != 3'd0) ? gear_hold :
                      (gear_start == 3'd0) ? 3'd1 :
                      (gear_start > LAST_GEAR) ? LAST_GEAR : gear_start;
      window_count <= 5'd0;
      sign_sum     <= 7'sd0;
    end else if (gear_drop && gear_hold == 3'd0) begin
      gear         <= (gear > 3'd1) ? gear - 3'd1 : 3'd1;
      window_count <= 5'd0;
      sign_sum     <= 7'sd0;
    end else if (skip) begin
      if (gear_hold != 3'd0)
        gear <= gear_hold;
    end else if (window_count == 5'(WINDOW - 1)) begin
      if (gear_hold != 3'd0)
        gear <= gear_hold;
      else if (balanced && gear < LAST_GEAR)
        gear <= gear + 3'd1;
      window_count <= 5'd0;
      sign_sum     <= 7'sd0;
    end else begin
      if (gear_hold != 3'd0)
        gear <= gear_hold;
      window_count <= window_count + 5'd1;
      sign_sum     <= sign_sum_next;
    end
  end

  assign settled = run && active && !skip && window_count == 5'(WINDOW - 1) && balanced;

endmodule

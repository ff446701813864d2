// ============================================================================
// loop_tb.sv : loop logic closed around a time-domain ring model
// ============================================================================
`timescale 1ns/1ps

module loop_tb;

  // ---------------------------------------------------------------- model constants
  localparam real PERIOD      = 20.0;        // ns
  localparam real POLE        = 0.008;       // GHz
  localparam real TAU         = 1.0 / (2.0 * 3.14159265358979 * POLE);
  localparam real RING_GAIN   = 0.00284;     // per DAC unit
  localparam real DTC_LSB     = 0.007;       // ns per linear code
  localparam real HIGH_TIME   = 10.0;        // divider output high after an edge
  localparam real SIGN_DELAY  = 1.0;         // detector decision after its clock
  localparam int  DTC_STEP    = 48;
  localparam int  DTC_OFFSET  = 60;
  localparam int  OPEN_CYCLES = 20;
  localparam int  GEAR_LIMIT  = 4000;
  localparam int  WINDOW      = 40;
  localparam real ERROR_LIMIT = 0.050;       // ns
  localparam real SAW_LIMIT   = 3.0 * DTC_LSB;
  localparam int  TOGGLE_MIN  = 4;
  localparam real RACE_WINDOW = 3.0;         // ns either side of a divider edge

  // ---------------------------------------------------------------- DUT
  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b0;
  logic        bbpd_q  = 1'b0;
  logic        reg_we  = 1'b0;
  logic [4:0]  reg_addr  = 5'd0;
  logic [15:0] reg_wdata = 16'd0;

  logic [4:0]  div_p;
  logic        div_rst;
  logic [2:0]  dtc_c;
  logic [5:0]  dtc_f;
  logic [5:0]  dac_d;
  logic        dac_dith;
  logic [3:0]  band;
  logic        en_bias, en_ldo, en_dac, en_ring, en_dtc;
  logic [11:0] fine_word;
  logic [2:0]  gear;
  logic        div_clk = 1'b0;
  logic [15:0] reg_rdata;
  logic [1:0]  out_s;
  logic        lock, cal_fail;

  kazclk_logic dut (.*);

  always #(PERIOD / 2.0) clk_ref = ~clk_ref;

  // ---------------------------------------------------------------- case settings
  int  case_integer;
  int  case_fraction;
  int  case_gain;
  real case_lock_value;      // DAC value at which the ring meets the target
  real case_target;          // GHz
  real case_start_error;     // ns, divider edge minus delayed reference at restart

  // ---------------------------------------------------------------- ring state
  real ring_time, ring_phase, ring_filtered, ring_dac;

  function automatic real phase_gain(real stop);
    real span, excess, area;
    span   = stop - ring_time;
    excess = ring_filtered - ring_dac;
    area   = ring_dac * span + excess * TAU * (1.0 - $exp(-span / TAU));
    return case_target * (span + RING_GAIN * (area - case_lock_value * span));
  endfunction

  function automatic real frequency_at(real moment);
    real filtered;
    filtered = ring_dac + (ring_filtered - ring_dac) * $exp(-(moment - ring_time) / TAU);
    return case_target * (1.0 + RING_GAIN * (filtered - case_lock_value));
  endfunction

  function automatic real crossing(real target);
    real moment;
    moment = ring_time + (target - ring_phase) / frequency_at(ring_time);
    repeat (8)
      moment = moment - (ring_phase + phase_gain(moment) - target) / frequency_at(moment);
    return moment;
  endfunction

  task automatic advance(real stop);
    ring_phase    = ring_phase + phase_gain(stop);
    ring_filtered = ring_dac + (ring_filtered - ring_dac) * $exp(-(stop - ring_time) / TAU);
    ring_time     = stop;
  endtask

  // ---------------------------------------------------------------- divider and DTC state
  bit  model_on;
  bit  divider_running;
  real divider_target;
  int  dtc_code;
  real edge_times[$];
  int  edge_moduli[$];
  real edge_history[$];
  real modulus_changes[$];

  // per reference edge from the restart
  int  reference_codes[$];
  real reference_errors[$];
  real reference_raw[$];
  int  reference_gears[$];
  bit  reference_dither[$];
  bit  reference_sign[$];
  bit  restarted;
  real restart_time;

  task automatic divider_edges(real limit);
    real moment;
    while (divider_running) begin
      moment = crossing(divider_target);
      if (moment >= limit)
        break;
      edge_times.push_back(moment);
      edge_history.push_back(moment);
      edge_moduli.push_back(int'(div_p));
      divider_target = divider_target + real'(div_p);
    end
  endtask

  // ---------------------------------------------------------------- rising reference edge
  always @(posedge clk_ref) begin
    real reference, sample, last, nearest;
    bit  decision;
    #0.001;
    if (model_on) begin
      reference = $realtime - 0.001;
      advance(reference);
      ring_dac = real'(dac_d) + real'(dac_dith);
      sample   = reference + real'(dtc_code) * DTC_LSB;

      // restart on the first ring edge after release
      if (div_rst) begin
        divider_running = 1'b0;
      end else if (!divider_running) begin
        ring_phase      = -phase_gain(sample + case_start_error);
        divider_target  = 0.0;
        divider_running = 1'b1;
        restarted       = 1'b1;
        restart_time    = reference;
      end

      divider_edges(reference + PERIOD / 2.0);

      // detector samples the divider output level
      decision = 1'b0;
      nearest  = 1.0e9;
      foreach (edge_times[i]) begin
        if (edge_times[i] <= sample && sample - edge_times[i] < HIGH_TIME)
          decision = 1'b1;
        if ($abs(edge_times[i] - sample) < $abs(nearest - sample))
          nearest = edge_times[i];
      end
      bbpd_q <= #(sample - reference + SIGN_DELAY - 0.001) decision;

      if (restarted) begin
        reference_codes.push_back(dtc_code);
        reference_errors.push_back(nearest - sample);
        reference_raw.push_back(nearest - reference);
        reference_gears.push_back(int'(gear));
        reference_dither.push_back(dac_dith);
        reference_sign.push_back(decision);
      end

      // keep only recent edges for the search
      while (edge_times.size() > 4 && edge_times[0] < reference - 3.0 * PERIOD)
        edge_times.delete(0);
    end
  end

  // ---------------------------------------------------------------- falling reference edge
  always @(negedge clk_ref) begin
    real reference;
    #0.001;
    if (model_on) begin
      reference = $realtime - 0.001 - PERIOD / 2.0;
      dtc_code  = int'(dtc_c) * DTC_STEP + int'(dtc_f);
      divider_edges(reference + PERIOD);
    end
  end

  // ---------------------------------------------------------------- modulus changes
  always @(div_p)
    if (model_on)
      modulus_changes.push_back($realtime);

  // ---------------------------------------------------------------- clamp watch
  bit clamp_ok;
  always @(posedge clk_ref) begin
    if (model_on && rst_n) begin
      if ($isunknown(fine_word) ||
          dut.u_pi_filter.integral < (18'd16 << 6) ||
          dut.u_pi_filter.integral > (18'd4079 << 6))
        clamp_ok = 1'b0;
    end
  end

  // ---------------------------------------------------------------- shift entry watch
  // The whole fine word of each cycle of a window is kept, integral and
  // proportional in 1/64 LSB. On a shift to the next gear the integrator must
  // hold the floor of their mean, within its clamps.
  localparam logic [17:0] INTEGRAL_LOW  = 18'd16 << 6;
  localparam logic [17:0] INTEGRAL_HIGH = 18'd4079 << 6;
  localparam logic [2:0]  LAST_GEAR     = 3'd5;

  longint window_values[$];
  logic [17:0] watch_integral;
  logic [4:0]  watch_count;
  logic [2:0]  watch_gear;
  logic        watch_early;
  int          entry_checks = 0;
  int          entry_misses = 0;
  longint      entry_expected, entry_found;

  function automatic longint whole_word(logic [17:0] integral, logic [2:0] which, logic down);
    longint kp, ki, chosen;
    case (which)
      3'd1:    begin kp = 32; ki = 112; end
      3'd2:    begin kp = 16; ki = 56;  end
      3'd3:    begin kp = 8;  ki = 28;  end
      3'd4:    begin kp = 4;  ki = 14;  end
      default: begin kp = 2;  ki = 4;   end
    endcase
    if (down)
      chosen = (longint'(integral) < longint'(INTEGRAL_LOW) + ki) ? longint'(INTEGRAL_LOW) : longint'(integral) - ki;
    else
      chosen = (longint'(integral) > longint'(INTEGRAL_HIGH) - ki) ? longint'(INTEGRAL_HIGH) : longint'(integral) + ki;
    return down ? chosen - 64 * kp : chosen + 64 * kp;
  endfunction

  always @(posedge clk_ref) begin
    longint total;
    watch_integral = dut.u_pi_filter.integral;
    watch_count    = dut.u_pi_filter.window_count;
    watch_gear     = gear;
    watch_early    = dut.early;
    #0.001;
    if (model_on && dut.active && watch_gear != 3'd0 && watch_gear < LAST_GEAR) begin
      if (watch_count == 5'd0)
        window_values.delete();
      window_values.push_back(whole_word(watch_integral, watch_gear, watch_early));
      if (watch_count == 5'd31 && gear == watch_gear + 3'd1) begin
        total = 0;
        foreach (window_values[i])
          total = total + window_values[i];
        entry_expected = (total >= 0) ? total / 32 : -((-total + 31) / 32);
        if (entry_expected < longint'(INTEGRAL_LOW))
          entry_expected = INTEGRAL_LOW;
        if (entry_expected > longint'(INTEGRAL_HIGH))
          entry_expected = INTEGRAL_HIGH;
        entry_checks++;
        entry_found = longint'(dut.u_pi_filter.integral);
        if (window_values.size() != 32 || entry_found != entry_expected)
          entry_misses++;
      end
    end
  end

  // ---------------------------------------------------------------- results
  `include "checks.svh"

  // ---------------------------------------------------------------- register access
  `include "register_writes.svh"

  // ---------------------------------------------------------------- reference accumulator
  function automatic int expected_residue(int index);
    return (65535 + index * case_fraction) % 65536;
  endfunction

  function automatic int expected_modulus(int index);
    return case_integer + ((expected_residue(index) + case_fraction) >= 65536 ? 1 : 0);
  endfunction

  function automatic int expected_code(int index);
    longint product;
    product = longint'(case_gain) * longint'(65535 - expected_residue(index));
    return DTC_OFFSET + int'((product + 64'd524288) >>> 20);
  endfunction

  // ---------------------------------------------------------------- one case
  task automatic run_case(string label, int integer_part, int fraction, real lock_value,
                          int preset_error, real start_error, int start_gear = 0);
    int  preset, last_cycle, first, mismatches, toggles, races;
    real ring_period, error_max, error_mean, raw_min, raw_max;
    real sum_r, sum_e, sum_rr, sum_re, slope, residue, saw, raw_saw, sum_w;
    string detail;

    $display("---- case %s: N.F = %0d + %0d/65536, start error %0.0f ps, preset %+0d LSB",
             label, integer_part, fraction, start_error * 1000.0, preset_error);

    case_integer     = integer_part;
    case_fraction    = fraction;
    case_target      = 0.05 * (real'(integer_part) + real'(fraction) / 65536.0);
    ring_period      = 1.0 / case_target;
    case_gain        = int'(16.0 * ring_period / DTC_LSB + 0.5);
    case_lock_value  = lock_value;
    case_start_error = start_error;
    preset           = int'(lock_value * 64.0 + 0.5) + preset_error;

    // reset and model start
    model_on = 1'b0;
    rst_n    = 1'b0;
    repeat (3) @(posedge clk_ref);
    edge_times.delete();
    edge_moduli.delete();
    edge_history.delete();
    modulus_changes.delete();
    reference_codes.delete();
    reference_errors.delete();
    reference_raw.delete();
    reference_gears.delete();
    reference_dither.delete();
    reference_sign.delete();
    divider_running = 1'b0;
    restarted       = 1'b0;
    clamp_ok        = 1'b1;
    ring_time       = $realtime;
    ring_phase      = 0.0;
    ring_filtered   = real'(preset) / 64.0;
    ring_dac        = ring_filtered;
    dtc_code        = DTC_OFFSET;
    @(negedge clk_ref);
    rst_n    = 1'b1;
    model_on = 1'b1;

    // registers and open loop
    // Writes wait out the two-stage reset synchroniser.
    repeat (3) @(posedge clk_ref);
    write_register(5'h01, 16'(integer_part));
    write_register(5'h02, 16'(fraction));
    write_register(5'h03, 16'd8);
    write_register(5'h04, 16'(preset));
    write_register(5'h05, 16'(case_gain));
    write_register(5'h06, 16'(DTC_STEP));
    write_register(5'h07, 16'(DTC_OFFSET));
    write_register(5'h08, 16'h001F);
    write_register(5'h09, 16'(start_gear));
    repeat (OPEN_CYCLES) @(posedge clk_ref);
    write_register(5'h00, 16'h0001);

    // acquisition
    last_cycle = -1;
    for (int cycle = 0; cycle < GEAR_LIMIT; cycle++) begin
      @(posedge clk_ref);
      if (gear == LAST_GEAR) begin
        last_cycle = cycle;
        break;
      end
    end
    // An override case skips acquisition, so it runs longer to fill the sequence checks.
    repeat (WINDOW + 2 + (start_gear != 0 ? 2 * WINDOW : 0)) @(posedge clk_ref);
    #1;

    report({label, ": reaches the last gear"}, last_cycle >= 0,
           $sformatf("after %0d cycles", last_cycle));

    // a gear override holds that gear from the first closed cycle
    if (start_gear != 0) begin
      mismatches = 0;
      foreach (reference_gears[k])
        if (reference_gears[k] != start_gear)
          mismatches++;
      report({label, ": starts and stays in the override gear"},
             mismatches == 0 && reference_gears.size() > WINDOW,
             $sformatf("%0d of %0d cycles in another gear", mismatches, reference_gears.size()));
    end

    // modulus and DTC code sequences against the reference accumulator
    mismatches = 0;
    foreach (edge_moduli[j])
      if (edge_moduli[j] != expected_modulus(j))
        mismatches++;
    report({label, ": modulus sequence"}, mismatches == 0 && edge_moduli.size() > 2 * WINDOW,
           $sformatf("%0d edges, %0d mismatches", edge_moduli.size(), mismatches));

    mismatches = 0;
    foreach (reference_codes[k])
      if (reference_codes[k] != expected_code(k))
        mismatches++;
    report({label, ": DTC code sequence"}, mismatches == 0 && reference_codes.size() > 2 * WINDOW,
           $sformatf("%0d edges, %0d mismatches", reference_codes.size(), mismatches));

    // The divider must find its modulus settled around every edge it samples.
    races = 0;
    foreach (edge_history[j])
      foreach (modulus_changes[i])
        if ($abs(modulus_changes[i] - edge_history[j]) < RACE_WINDOW)
          races++;
    report({label, ": modulus settled at divider edges"}, races == 0,
           $sformatf("%0d changes within %0.0f ns of an edge", races, RACE_WINDOW));

    // locked window
    first = reference_errors.size() - WINDOW - 1;
    error_max = 0.0;
    error_mean = 0.0;
    toggles = 0;
    sum_r = 0.0; sum_e = 0.0; sum_rr = 0.0; sum_re = 0.0; sum_w = 0.0;
    raw_min = 1.0e9; raw_max = -1.0e9;
    for (int k = first; k < first + WINDOW; k++) begin
      residue    = real'(expected_residue(k)) / 65536.0;
      error_mean = error_mean + reference_errors[k] / WINDOW;
      if ($abs(reference_errors[k]) > error_max)
        error_max = $abs(reference_errors[k]);
      if (reference_gears[k] != LAST_GEAR)
        error_max = 1.0e9;
      if (k > first && reference_dither[k] != reference_dither[k - 1])
        toggles++;
      sum_w  = sum_w + 1.0;
      sum_r  = sum_r + residue;
      sum_e  = sum_e + reference_errors[k];
      sum_rr = sum_rr + residue * residue;
      sum_re = sum_re + residue * reference_errors[k];
      if (reference_raw[k] < raw_min) raw_min = reference_raw[k];
      if (reference_raw[k] > raw_max) raw_max = reference_raw[k];
    end
    slope   = (sum_w * sum_re - sum_r * sum_e) / (sum_w * sum_rr - sum_r * sum_r + 1.0e-12);
    saw     = $abs(slope);
    raw_saw = raw_max - raw_min;

    report({label, ": detector error within 50 ps"}, error_max <= ERROR_LIMIT,
           $sformatf("max %0.1f ps, mean %0.1f ps over %0d cycles",
                     error_max * 1000.0, error_mean * 1000.0, WINDOW));
    report({label, ": no fractional sawtooth"}, saw <= SAW_LIMIT,
           $sformatf("%0.1f ps per residue span (limit %0.0f ps), uncancelled spread %0.0f ps",
                     saw * 1000.0, SAW_LIMIT * 1000.0, raw_saw * 1000.0));
    report({label, ": dither toggles in lock"}, toggles >= TOGGLE_MIN,
           $sformatf("%0d toggles in %0d cycles", toggles, WINDOW));
    report({label, ": fine word inside clamps"}, clamp_ok,
           $sformatf("fine word %0d, lock point %0.1f", fine_word, lock_value * 64.0));

    model_on = 1'b0;
    write_register(5'h00, 16'h0000);
  endtask

  // ---------------------------------------------------------------- cases
  initial begin
    run_case("17.25",  17, 16384, 40.33,  3, -0.200);
    run_case("17+1/7", 17,  9362, 38.14, -4,  0.250);
    run_case("9.5",     9, 32768, 22.71,  2, -0.150);
    run_case("17.25 one unit off", 17, 16384, 40.33, 64, 0.300);
    run_case("17.25 last gear start", 17, 16384, 40.33,  0, 0.020, 5);

    report("integrator enters each gear at the window mean", entry_checks == 16 && entry_misses == 0,
           $sformatf("%0d shifts, %0d misses, last at %0.4f LSB for a mean of %0.4f", entry_checks,
                     entry_misses, real'(entry_found) / 64.0, real'(entry_expected) / 64.0));

    summary("loop_tb");
    $finish;
  end

endmodule

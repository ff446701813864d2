// ============================================================================
// search_tb.sv : band and DAC searches against a behavioural ring
// ============================================================================
`timescale 1ns/1ps

module search_tb;

  localparam real PERIOD = 20.0;

  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b0;
  logic        bbpd_q  = 1'b0;
  logic        div_clk = 1'b0;
  logic        reg_we  = 1'b0;
  logic [4:0]  reg_addr  = 5'd0;
  logic [15:0] reg_wdata = 16'd0;

  logic [15:0] reg_rdata;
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
  logic [1:0]  out_s;
  logic        lock, cal_fail;

  kazclk_logic dut (.*);

  always #(PERIOD / 2.0) clk_ref = ~clk_ref;

  // ---------------------------------------------------------------- ring model
  // Frequency in GHz: a ratio of BAND_RATIO a band and ring_gain a DAC code.
  localparam real BAND_RATIO = 1.11;
  real ring_base = 0.45;
  real ring_gain = 0.00284;

  function automatic real ring_frequency(int band_code, int dac_code);
    return ring_base * (BAND_RATIO ** band_code) * (1.0 + ring_gain * (real'(dac_code) - 32.0));
  endfunction

  always begin
    real half;
    if (en_ring && !div_rst) begin
      half = real'(div_p) / ring_frequency(int'(band), int'(dac_d)) / 2.0;
      div_clk = 1'b1;
      #(half);
      div_clk = 1'b0;
      #(half);
    end else begin
      div_clk = 1'b0;
      #1;
    end
  end

  // ---------------------------------------------------------------- results
  `include "checks.svh"

  `include "register_writes.svh"

  // ---------------------------------------------------------------- one case
  // Runs the sequencer from reset until it hands over or parks, then checks
  // the band and the code against the ideal code of the chosen band.
  task automatic run_case(string label, real base, real gain, int integer_part, int fraction,
                          int expected_band, bit expect_fail, int expected_steps,
                          int park_code = 59);
    real target, ideal;
    int  limit, code;
    rst_n = 1'b0;
    ring_base = base;
    ring_gain = gain;
    repeat (3) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    write_register(5'h01, 16'(integer_part));
    write_register(5'h02, 16'(fraction));
    write_register(5'h00, 16'h0002);

    limit = 0;
    while (dut.u_sequencer.state != 5'd9 && dut.u_sequencer.state != 5'd10 && limit < 20000) begin
      @(posedge clk_ref);
      limit++;
    end
    #1;
    target = 0.05 * (real'(integer_part) + real'(fraction) / 65536.0);
    ideal  = 32.0 + (target / ring_frequency(int'(band), 32) - 1.0) / gain;
    code   = int'(dut.u_sequencer.code);

    $display("---- case %s: band %0d, code %0d, ideal code %0.2f, %0d cycles", label, band, code,
             ideal, limit);
    report({label, ": band"}, band == 4'(expected_band),
           $sformatf("band %0d, expected %0d", band, expected_band));
    report({label, ": band steps"}, dut.u_sequencer.steps == 2'(expected_steps),
           $sformatf("%0d steps, expected %0d", dut.u_sequencer.steps, expected_steps));
    if (expect_fail) begin
      report({label, ": calibration failure parks the loop"},
             cal_fail && gear == 3'd0 && dac_d == 6'(park_code) && dac_dith == 1'b0 &&
             {en_bias, en_ldo, en_dac, en_ring, en_dtc} == 5'b11111,
             $sformatf("cal_fail %0d, gear %0d, DAC %0d, status %h", cal_fail, gear, dac_d,
                       dut.status));
    end else begin
      report({label, ": code within one of the ideal"}, !cal_fail && $abs(real'(code) - ideal) <= 1.0,
             $sformatf("code %0d, ideal %0.2f", code, ideal));
      limit = 0;
      while (gear == 3'd0 && limit < 10) begin
        @(posedge clk_ref);
        limit++;
      end
      #1;
      // The integrator starts at the interpolated word, which the code
      // rounds, so the two lie within half a code.
      report({label, ": hands over in gear 1 at the interpolated word"},
             gear == 3'd1 && $abs(int'(dut.u_pi_filter.integral_word) - 64 * code) <= 32 &&
             $abs(real'(dut.u_pi_filter.integral_word) / 64.0 - ideal) <= 1.0,
             $sformatf("gear %0d, integrator %0d (%0.2f codes)", gear, dut.u_pi_filter.integral_word,
                       real'(dut.u_pi_filter.integral_word) / 64.0));
    end
  endtask

  initial begin
    // 862.5 MHz: band 6 at code 40.7, band 7 would need code 5
    run_case("17.25", 0.45, 0.00284, 17, 16384, 6, 1'b0, 0);
    // 497.5 MHz: band 1 at code 31, found without a step because the band
    // search counts against 9.95 and not against 9
    run_case("9.95 band search counts the fraction", 0.45, 0.00284, 9, 62259, 1, 1'b0, 0);
    // 888.7 MHz with a weak DAC: the neighbour counts tie at their resolution,
    // band 6 is kept and needs code 61, so the search steps to band 7
    run_case("17.77 interpolation above 59", 0.45, 0.0019, 17, 50700, 7, 1'b0, 1);
    // 450 MHz from a fast ring: band 0 needs a code below 4 and cannot step
    run_case("9.0 below reach", 0.52, 0.00284, 9, 0, 0, 1'b1, 0, 4);
    // 900 MHz from a slow ring: band 15 needs a code above 59
    run_case("18.0 above reach", 0.15, 0.00284, 18, 0, 15, 1'b1, 0);

    summary("search_tb");
    $finish;
  end

endmodule

// ============================================================================
// reset_tb.sv : unknown-output check of kazclk_logic after reset
// ============================================================================
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 20.0;
  localparam int  CYCLES = 200;

  logic        clk_ref   = 1'b0;
  logic        rst_n     = 1'b0;
  logic        bbpd_q    = 1'b0;
  logic        reg_we    = 1'b0;
  logic [3:0]  reg_addr  = 4'd0;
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
  logic [1:0]  gear;

  kazclk_logic dut (.*);

  always #(PERIOD / 2.0) clk_ref = ~clk_ref;

  // ---------------------------------------------------------------- output list
  localparam int OUTPUTS = 14;
  string names [OUTPUTS] = '{"div_p", "div_rst", "dtc_c", "dtc_f", "dac_d", "dac_dith",
                             "band", "en_bias", "en_ldo", "en_dac", "en_ring", "en_dtc",
                             "fine_word", "gear"};
  int    unknown [OUTPUTS];

  function automatic logic [OUTPUTS-1:0] flags();
    return {$isunknown(div_p), $isunknown(div_rst), $isunknown(dtc_c), $isunknown(dtc_f),
            $isunknown(dac_d), $isunknown(dac_dith), $isunknown(band), $isunknown(en_bias),
            $isunknown(en_ldo), $isunknown(en_dac), $isunknown(en_ring), $isunknown(en_dtc),
            $isunknown(fine_word), $isunknown(gear)};
  endfunction

  task automatic sample();
    logic [OUTPUTS-1:0] bits;
    bits = flags();
    for (int i = 0; i < OUTPUTS; i++)
      if (bits[OUTPUTS - 1 - i])
        unknown[i]++;
  endtask

  // ---------------------------------------------------------------- results
  int passed = 0;
  int failed = 0;

  task automatic report(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS  %-36s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL  %-36s %s", name, detail);
    end
  endtask

  // ---------------------------------------------------------------- sequence
  // Reset is asserted at time zero, so every output must be known from the
  // first sample on, through reset, release and free running with no writes.
  initial begin
    int samples;
    bit held, open, disabled;

    samples = 0;
    #1;
    repeat (5) begin
      @(clk_ref) #1;
      sample();
      samples++;
    end
    rst_n = 1'b1;

    held = 1'b1;
    open = 1'b1;
    disabled = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      bbpd_q = (cycle % 3 == 0);
      @(clk_ref) #1;
      sample();
      samples++;
      if (div_rst !== 1'b1) held = 1'b0;
      if (gear !== 2'd0) open = 1'b0;
      if ({en_bias, en_ldo, en_dac, en_ring, en_dtc} !== 5'b00000) disabled = 1'b0;
    end

    // close with the gear override at its reset value: the filter starts in gear 1
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = 4'h0;
    reg_wdata = 16'h0001;
    @(negedge clk_ref);
    reg_we = 1'b0;
    repeat (3) @(posedge clk_ref);
    #1;
    sample();
    samples++;
    report("closes in gear 1 without override", gear === 2'd1, $sformatf("gear %0d", gear));

    for (int i = 0; i < OUTPUTS; i++)
      report({names[i], " never unknown"}, unknown[i] == 0,
             $sformatf("%0d of %0d samples unknown", unknown[i], samples));
    report("divider held in reset", held, "");
    report("loop open", open, "");
    report("blocks disabled", disabled, "");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "reset_tb failed");
    $finish;
  end

endmodule

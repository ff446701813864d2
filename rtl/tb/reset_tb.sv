// ============================================================================
// reset_tb.sv : unknown-output check of kazclk_logic after reset
// ============================================================================
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD   = 20.0;
  localparam real DIVIDED  = 19.3;
  localparam int  CYCLES   = 200;
  localparam int  SEQUENCE = 3000;

  logic        clk_ref   = 1'b0;
  logic        rst_n     = 1'b0;
  logic        bbpd_q    = 1'b0;
  logic        div_clk   = 1'b0;
  logic        reg_we    = 1'b0;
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

  // ---------------------------------------------------------------- divider stand-in
  // A free-running divider output while the divider is released, so the
  // edge counter and the searches run during the sequencer phase.
  bit divider_on = 1'b0;
  always #(DIVIDED / 2.0) div_clk = divider_on && !div_rst ? ~div_clk : 1'b0;

  // ---------------------------------------------------------------- output list
  localparam int OUTPUTS = 19;
  string names [OUTPUTS] = '{"reg_rdata", "div_p", "div_rst", "dtc_c", "dtc_f", "dac_d",
                             "dac_dith", "band", "en_bias", "en_ldo", "en_dac", "en_ring",
                             "en_dtc", "fine_word", "gear", "out_s", "lock", "cal_fail",
                             "read-back at every address"};
  int    unknown [OUTPUTS];
  bit    all_addresses = 1'b0;

  function automatic logic [OUTPUTS-1:0] flags();
    return {$isunknown(reg_rdata), $isunknown(div_p), $isunknown(div_rst), $isunknown(dtc_c),
            $isunknown(dtc_f), $isunknown(dac_d), $isunknown(dac_dith), $isunknown(band),
            $isunknown(en_bias), $isunknown(en_ldo), $isunknown(en_dac), $isunknown(en_ring),
            $isunknown(en_dtc), $isunknown(fine_word), $isunknown(gear), $isunknown(out_s),
            $isunknown(lock), $isunknown(cal_fail), 1'b0};
  endfunction

  task automatic sample();
    logic [OUTPUTS-1:0] bits;
    bits = flags();
    for (int i = 0; i < OUTPUTS; i++)
      if (bits[OUTPUTS - 1 - i])
        unknown[i]++;
  endtask

  // Every register address is read back in one cycle by sweeping reg_addr
  // between two clock edges.
  task automatic sweep_addresses();
    logic [4:0] keep;
    keep = reg_addr;
    for (int address = 0; address < 32; address++) begin
      reg_addr = 5'(address);
      #0.01;
      if ($isunknown(reg_rdata))
        unknown[OUTPUTS - 1]++;
    end
    reg_addr = keep;
  endtask

  // ---------------------------------------------------------------- results
  `include "checks.svh"

  `include "register_writes.svh"

  // ---------------------------------------------------------------- sequence
  // Reset is asserted at time zero, so every output must be known from the
  // first sample on, through reset, release, free running with no writes,
  // a manual close and a sequencer start.
  initial begin
    int samples, unknown_outputs;
    bit held, open, disabled;

    samples = 0;
    #1;
    repeat (5) begin
      @(clk_ref) #1;
      sample();
      sweep_addresses();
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
      sweep_addresses();
      samples++;
      if (div_rst !== 1'b1) held = 1'b0;
      if (gear !== 3'd0) open = 1'b0;
      if ({en_bias, en_ldo, en_dac, en_ring, en_dtc} !== 5'b00000) disabled = 1'b0;
    end

    // close with the gear override at its reset value: the filter starts in gear 1
    write_register(5'h00, 16'h0001);
    repeat (3) @(posedge clk_ref);
    #1;
    sample();
    samples++;
    report("closes in gear 1 without override", gear === 3'd1, $sformatf("gear %0d", gear));

    // open again and hand the loop to the sequencer
    write_register(5'h00, 16'h0000);
    write_register(5'h0B, 16'd2);
    divider_on = 1'b1;
    write_register(5'h00, 16'h0002);
    for (int cycle = 0; cycle < SEQUENCE; cycle++) begin
      bbpd_q = (cycle % 5 < 2);
      @(clk_ref) #1;
      sample();
      if (cycle % 16 == 0)
        sweep_addresses();
      samples++;
    end
    report("sequencer left idle", dut.u_sequencer.state != 0,
           $sformatf("step %0d", dut.u_sequencer.state));

    unknown_outputs = 0;
    for (int i = 0; i < OUTPUTS; i++) begin
      report({names[i], " never unknown"}, unknown[i] == 0,
             $sformatf("%0d samples unknown", unknown[i]));
      if (unknown[i] != 0)
        unknown_outputs++;
    end
    report("divider held in reset", held, "");
    report("loop open", open, "");
    report("blocks disabled", disabled, "");

    $display("unknown_outputs = %0d", unknown_outputs);
    summary("reset_tb");
    $finish;
  end

endmodule

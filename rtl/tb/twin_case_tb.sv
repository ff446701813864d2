// ============================================================================
// twin_case_tb.sv : kazclk_logic replayed from recorded model responses
// ============================================================================
`timescale 1ns/1ps

module twin_case_tb;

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
  logic [5:0]  dtc_f, dac_d;
  logic        dac_dith;
  logic [3:0]  band;
  logic        en_bias, en_ldo, en_dac, en_ring, en_dtc;
  logic [11:0] fine_word;
  logic [2:0]  gear;
  logic [1:0]  out_s;
  logic        lock, cal_fail;

  kazclk_logic dut (.*);

  always #10 clk_ref = ~clk_ref;

  // ---------------------------------------------------------------- replay
  // Line c of the stimulus holds the write that lands on edge c + 1, the
  // detector sign the model gave for the outputs after edge c, and the
  // divider edges of that cycle. Cycle 0 is the edge that releases the
  // internal reset.
  integer stimulus, record, cycle, status, write, address, data, sign, edges;
  string  stimulus_path, record_path;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("record=%s", record_path))
      $fatal(1, "twin_case_tb needs +stimulus= and +record=");
    stimulus = $fopen(stimulus_path, "r");
    record   = $fopen(record_path, "w");
    if (stimulus == 0 || record == 0)
      $fatal(1, "twin_case_tb cannot open its files");

    repeat (4) @(negedge clk_ref);
    rst_n = 1'b1;
    wait (dut.reset_n === 1'b1);

    cycle = 0;
    forever begin
      #1;
      $fwrite(record, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
              cycle, dut.u_sequencer.state, band, dut.u_sequencer.code, dut.u_sequencer.c_first,
              dut.u_sequencer.c_second, dut.u_lms.gain, dut.u_lms.trained, lock, gear, fine_word,
              div_p, div_rst, dtc_c, dtc_f, dac_d, dac_dith,
              {en_dtc, en_ring, en_dac, en_ldo, en_bias}, cal_fail, dut.integral_word,
              dut.u_step_trim.step, dut.u_step_trim.trained);

      status = $fscanf(stimulus, "%d %d %d %d %d\n", write, address, data, sign, edges);
      if (status != 5)
        break;
      #4;
      bbpd_q    = sign[0];
      reg_we    = write[0];
      reg_addr  = address[4:0];
      reg_wdata = data[15:0];

      // divider edges after the falling edge, 1 ns high and 1 ns apart
      #6;
      repeat (edges) begin
        div_clk = 1'b1;
        #1 div_clk = 1'b0;
        #1;
      end
      @(posedge clk_ref);
      cycle = cycle + 1;
    end
    $fclose(record);
    $finish;
  end

endmodule

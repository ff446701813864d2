// ============================================================================
// loop_logic.sv : loop logic with preset writer for the ngspice bench
// ============================================================================
`timescale 1ns/1ps

module loop_logic #(
  parameter int N_INTEGER   = 17,
  parameter int FRACTION    = 16384,
  parameter int BAND        = 8,
  parameter int PRESET      = 2048,
  parameter int DTC_GAIN    = 1900,
  parameter int DTC_STEP    = 64,
  parameter int DTC_OFFSET  = 32,
  parameter int STEP_CYCLE  = 0,
  parameter int STEP_WORD   = 2048,
  parameter int CLOSE_CYCLE = 0,
  parameter int START_GEAR  = 0,
  parameter logic [32:0] LOW_PINS = 33'd0,
  parameter int FAST_CYCLES = 0,
  parameter int CLOSE_IN_SETUP = 0,
  parameter int HOLD_ALL = 0,
  parameter logic [32:0] KEEP_PINS = 33'd0,
  parameter logic [32:0] KEPT = 33'd0,
  parameter logic [32:0] HELD = 33'd0,
  parameter logic [32:0] MASK = 33'd0
) (
  input  wire        clk_ref,
  input  wire        bbpd_q,
  input  wire        div_clk,
  output wire [16:0] pins_high,
  output wire [15:0] pins_low
);

  localparam int WRITES = 10;

  reg         rst_n = 1'b1;
  reg         setup = 1'b1;
  reg         setup_clock = 1'b0;
  reg         reg_we = 1'b0;
  reg  [4:0]  reg_addr = 5'd0;
  reg  [15:0] reg_wdata = 16'd0;
  reg  [3:0]  write_index = 4'd0;
  integer     cycle = 0;
  integer     log;

  wire        clock = setup ? setup_clock : clk_ref;
  wire        sign;
  wire [4:0]  div_p;
  wire        div_rst;
  wire [2:0]  dtc_c;
  wire [5:0]  dtc_f;
  wire [5:0]  dac_d;
  wire        dac_dith;
  wire [3:0]  band;
  wire        en_bias, en_ldo, en_dac, en_ring, en_dtc;
  wire [11:0] fine_word;
  wire [2:0]  gear;
  wire [1:0]  out_s;

  kazclk_logic u_logic (
    .clk_ref   (clock),
    .rst_n     (rst_n),
    .bbpd_q    (sign),
    .div_clk   (div_clk),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (),
    .div_p     (div_p),
    .div_rst   (div_rst),
    .dtc_c     (dtc_c),
    .dtc_f     (dtc_f),
    .dac_d     (dac_d),
    .dac_dith  (dac_dith),
    .band      (band),
    .en_bias   (en_bias),
    .en_ldo    (en_ldo),
    .en_dac    (en_dac),
    .en_ring   (en_ring),
    .en_dtc    (en_dtc),
    .fine_word (fine_word),
    .gear      (gear),
    .out_s     (out_s),
    .lock      (),
    .cal_fail  ()
  );

  // ---------------------------------------------------------------- pins
  // The output select comes from its register, divide-by-1 after reset,
  // and no bench writes it. The analog side sees HELD
  // until the presets are in, and ngspice's operating point sees MASK,
  // because d_cosim outputs read 0 at the operating point and the bench
  // inverts the MASK bits on its side.
  wire [32:0] logic_pins = {div_p, div_rst, dtc_c, dtc_f, dac_d, dac_dith, band,
                            en_bias, en_ldo, en_dac, en_ring, en_dtc, out_s};
  assign sign = bbpd_q;

  // d_cosim under Icarus hangs when a bit above the 32nd of one port
  // changes, so the pins leave in two ports. LOW_PINS holds pins low for the
  // whole run, such as the divider reset, so that the divider runs through
  // the open cycles and needs no restart at hand-over. KEEP_PINS holds pins
  // at KEPT after setup, such as a still DAC code for a frequency reading.
  wire [32:0] run_pins = (logic_pins & ~KEEP_PINS) | (KEPT & KEEP_PINS);

  assign {pins_high, pins_low} = ((setup ? HELD : run_pins) & ~LOW_PINS) ^ MASK;

  // ---------------------------------------------------------------- presets
  // The presets go in on a fast private clock before the first reference
  // edge, so the run starts at them rather than at the reset values.
  function automatic [20:0] preset_write(input [3:0] index);
    case (index)
      4'd0:    preset_write = {5'd1, 16'(N_INTEGER)};
      4'd1:    preset_write = {5'd2, 16'(FRACTION)};
      4'd2:    preset_write = {5'd3, 16'(BAND)};
      4'd3:    preset_write = {5'd4, 16'(PRESET)};
      4'd4:    preset_write = {5'd5, 16'(DTC_GAIN)};
      4'd5:    preset_write = {5'd6, 16'(DTC_STEP)};
      4'd6:    preset_write = {5'd7, 16'(DTC_OFFSET)};
      4'd7:    preset_write = {5'd8, 16'h001f};
      4'd8:    preset_write = {5'd9, 16'(START_GEAR)};
      default: preset_write = {5'd0, 16'd0};
    endcase
  endfunction

  initial begin
    log = $fopen("logic.log", "w");
    #0.005 rst_n = 1'b0;
    #0.005 rst_n = 1'b1;
    repeat (3) begin
      #0.02 setup_clock = 1'b1;
      #0.02 setup_clock = 1'b0;
    end
    for (int index = 0; index < WRITES - 1; index++) begin
      {reg_addr, reg_wdata} = preset_write(index[3:0]);
      reg_we = 1'b1;
      #0.02 setup_clock = 1'b1;
      #0.02 setup_clock = 1'b0;
    end

    reg_we = 1'b0;
    #0.02 setup_clock = 1'b1;
    #0.02 setup_clock = 1'b0;

    // A run restarted from the saved state of an earlier run first replays
    // that run's open cycles, so the modulator state matches the saved DAC.
    repeat (FAST_CYCLES) begin
      #0.01 setup_clock = 1'b1;
      #0.01 setup_clock = 1'b0;
    end

    // Closing on the last setup edge makes the first reference edge the one
    // that releases the divider.
    if (CLOSE_IN_SETUP != 0) begin
      {reg_addr, reg_wdata} = {5'd0, 16'd1};
      reg_we = 1'b1;
      #0.01 setup_clock = 1'b1;
      #0.01 setup_clock = 1'b0;
      reg_we = 1'b0;
    end

    // HOLD_ALL keeps the pins at HELD for the whole run, so that a run
    // started from the core's operating point sees exactly the pins it was
    // solved at.
    if (HOLD_ALL == 0)
      setup = 1'b0;
  end

  // ---------------------------------------------------------------- run control
  always @(negedge clk_ref) begin
    if (!setup) begin
      reg_we = 1'b0;
      if (STEP_CYCLE > 0 && cycle == STEP_CYCLE) begin
        {reg_addr, reg_wdata} = {5'd4, 16'(STEP_WORD)};
        reg_we = 1'b1;
      end
      if (CLOSE_CYCLE > 0 && cycle == CLOSE_CYCLE) begin
        {reg_addr, reg_wdata} = {5'd0, 16'd1};
        reg_we = 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------- cycle log
  always @(posedge clk_ref) begin
    if (!setup) begin
      cycle <= cycle + 1;
      $fdisplay(log, "%0d %.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, $realtime,
                fine_word, gear, dac_d, dac_dith, bbpd_q, div_p, div_rst, dtc_c, dtc_f, u_logic.edges);
      $fflush(log);
    end
  end

endmodule

// ============================================================================
// kazclk_logic.sv : 50 MHz loop logic top level
// ============================================================================
`timescale 1ns/1ps

module kazclk_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        bbpd_q,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,

  output logic [4:0]  div_p,
  output logic        div_rst,
  output logic [2:0]  dtc_c,
  output logic [5:0]  dtc_f,
  output logic [5:0]  dac_d,
  output logic        dac_dith,
  output logic [3:0]  band,
  output logic        en_bias,
  output logic        en_ldo,
  output logic        en_dac,
  output logic        en_ring,
  output logic        en_dtc,
  output logic [11:0] fine_word,
  output logic [1:0]  gear
);

  logic        reset_meta, reset_n;
  logic        close, active, early;
  logic [4:0]  n_integer;
  logic [15:0] fraction, residue;
  logic [11:0] preset_word, word_up, word_down;
  logic [12:0] dtc_gain;
  logic [6:0]  dtc_step;
  logic [8:0]  dtc_offset;
  logic [4:0]  enables;
  logic [1:0]  gear_start;

  // ---------------------------------------------------------------- reset
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // ---------------------------------------------------------------- registers
  registers u_registers (
    .clk          (clk_ref),
    .rst_n        (reset_n),
    .write_enable (reg_we),
    .address      (reg_addr),
    .write_data   (reg_wdata),
    .close        (close),
    .n_integer    (n_integer),
    .fraction     (fraction),
    .band         (band),
    .preset_word  (preset_word),
    .dtc_gain     (dtc_gain),
    .dtc_step     (dtc_step),
    .dtc_offset   (dtc_offset),
    .enables      (enables),
    .gear_start   (gear_start)
  );

  assign {en_dtc, en_ring, en_dac, en_ldo, en_bias} = enables;

  // ---------------------------------------------------------------- hand-over
  // The divider is released on the edge after close is written, and the
  // filter takes signs from the following edge, the first one the released
  // divider has produced.
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      div_rst <= 1'b1;
      active  <= 1'b0;
    end else begin
      div_rst <= ~close;
      active  <= close;
    end
  end

  // ---------------------------------------------------------------- sign capture
  always_ff @(negedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      early <= 1'b0;
    else
      early <= bbpd_q;
  end

  // ---------------------------------------------------------------- fraction path
  accumulator u_accumulator (
    .clk       (clk_ref),
    .rst_n     (reset_n),
    .run       (close),
    .n_integer (n_integer),
    .fraction  (fraction),
    .residue   (residue),
    .div_p     (div_p)
  );

  dtc_map u_dtc_map (
    .clk     (clk_ref),
    .rst_n   (reset_n),
    .run     (close),
    .residue (residue),
    .gain    (dtc_gain),
    .step    (dtc_step),
    .offset  (dtc_offset),
    .coarse  (dtc_c),
    .fine    (dtc_f)
  );

  // ---------------------------------------------------------------- tuning path
  pi_filter u_pi_filter (
    .clk         (clk_ref),
    .rst_n       (reset_n),
    .run         (close),
    .active      (active),
    .early       (early),
    .preset_word (preset_word),
    .gear_start  (gear_start),
    .word_up     (word_up),
    .word_down   (word_down),
    .gear        (gear)
  );

  dsm u_dsm (
    .clk         (clk_ref),
    .rst_n       (reset_n),
    .word_up     (word_up),
    .word_down   (word_down),
    .select_down (early),
    .dac_code    (dac_d),
    .dither      (dac_dith)
  );

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      fine_word <= 12'd2048;
    else
      fine_word <= early ? word_down : word_up;
  end

endmodule

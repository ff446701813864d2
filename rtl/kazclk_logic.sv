// ============================================================================
// kazclk_logic.sv : 50 MHz loop logic top level
// ============================================================================
`timescale 1ns/1ps

module kazclk_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        bbpd_q,
  input  logic        div_clk,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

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
  output logic [2:0]  gear,
  output logic [1:0]  out_s,
  output logic        lock,
  output logic        cal_fail
);

  logic        reset_meta, reset_n;
  logic        close, active, early;
  logic [4:0]  n_integer;
  logic [15:0] fraction, residue;
  logic [11:0] preset_word, word_up, word_down;
  logic [12:0] dtc_gain;
  logic [6:0]  dtc_step, step_used, trim_step;
  logic        step_training, step_trained, borrow_now, borrowed, borrow_aligned;
  logic [8:0]  dtc_offset;
  logic [4:0]  enables;
  logic [2:0]  gear_start;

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
  logic        close_manual, start, standby;
  logic [3:0]  band_manual;
  logic [11:0] preset_manual;
  logic [12:0] gain_manual;
  logic [4:0]  enables_manual;
  logic [7:0]  ldo_wait, wake_wait;
  logic        force_band, force_code, force_gain, force_gear;
  logic [5:0]  forced_code;
  logic [2:0]  forced_gear;
  logic [15:0] status, sequence_status;

  registers u_registers (
    .clk             (clk_ref),
    .rst_n           (reset_n),
    .write_enable    (reg_we),
    .address         (reg_addr),
    .write_data      (reg_wdata),
    .read_data       (reg_rdata),
    .close           (close_manual),
    .start           (start),
    .standby         (standby),
    .n_integer       (n_integer),
    .fraction        (fraction),
    .band            (band_manual),
    .preset_word     (preset_manual),
    .dtc_gain        (gain_manual),
    .dtc_step        (dtc_step),
    .dtc_offset      (dtc_offset),
    .enables         (enables_manual),
    .gear_start      (gear_start),
    .out_select      (out_s),
    .ldo_wait        (ldo_wait),
    .wake_wait       (wake_wait),
    .force_band      (force_band),
    .force_code      (force_code),
    .force_gain      (force_gain),
    .force_gear      (force_gear),
    .forced_code     (forced_code),
    .forced_gear     (forced_gear),
    .status          (status),
    .gain_status     (dtc_gain),
    .step_status     ({step_trained, step_used}),
    .sequence_status (sequence_status)
  );

  // ---------------------------------------------------------------- divider edges
  logic [11:0] edges;

  edge_counter u_edge_counter (
    .div_clk (div_clk),
    .clk     (clk_ref),
    .rst_n   (reset_n),
    .edges   (edges)
  );

  // ---------------------------------------------------------------- sequencer
  // While the sequencer is idle every control comes from the registers, which
  // is the manual path of the loop benches.
  logic        automatic_mode, hold_dac, divider_run, fraction_run;
  logic        sequence_close, track, acquire, parked, resting;
  logic [4:0]  sequence_enables, step;
  logic [3:0]  sequence_band;
  logic [5:0]  sequence_code;
  logic [11:0] sequence_preset;
  logic [7:0]  loss_count;
  logic [11:0] integral_word;
  logic        loss, drop, trained, pattern, clamped;
  logic [12:0] lms_gain;
  logic [5:0]  integral_code;

  // integrator rounded to a DAC code, held through standby and read back
  assign integral_code = (integral_word > 12'd4063) ? 6'd63 : 6'((integral_word + 12'd32) >> 6);

  sequencer u_sequencer (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .start         (start),
    .standby       (standby),
    .ldo_wait      (ldo_wait),
    .wake_wait     (wake_wait),
    .force_band    (force_band),
    .forced_band   (band_manual),
    .force_code    (force_code),
    .forced_code   (forced_code),
    .edges         (edges),
    .integral_code (integral_code),
    .loss          (loss),
    .ratio_low     (n_integer < 5'd8),
    .ratio_high    (n_integer == 5'd31 && fraction != 16'd0),
    .ratio_write   (reg_we && (reg_addr == 5'h01 || reg_addr == 5'h02)),
    .running       (automatic_mode),
    .enables       (sequence_enables),
    .band          (sequence_band),
    .code          (sequence_code),
    .preset        (sequence_preset),
    .hold_dac      (hold_dac),
    .divider_run   (divider_run),
    .fraction_run  (fraction_run),
    .close         (sequence_close),
    .track         (track),
    .acquire       (acquire),
    .parked        (parked),
    .resting       (resting),
    .loss_count    (loss_count),
    .step          (step)
  );

  assign close       = automatic_mode ? sequence_close   : close_manual;
  assign enables     = automatic_mode ? sequence_enables : enables_manual;
  assign band        = automatic_mode ? sequence_band    : band_manual;
  assign preset_word = automatic_mode ? sequence_preset : preset_manual;
  assign dtc_gain    = (automatic_mode && !force_gain) ? lms_gain : gain_manual;
  assign step_used   = automatic_mode ? trim_step : dtc_step;
  assign cal_fail    = parked;

  assign {en_dtc, en_ring, en_dac, en_ldo, en_bias} = enables;

  // ---------------------------------------------------------------- hand-over
  // The divider is released on the edge after close is written, and the
  // filter takes signs from the following edge, the first one the released
  // divider has produced. The searches release it with the loop open.
  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      div_rst <= 1'b1;
      active  <= 1'b0;
    end else begin
      div_rst <= ~(close | divider_run);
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
  // The sequencer centres one ring period in the DTC's eight taps from the
  // gain in use, because a single offset register holds for one N.F only.
  // The manual path keeps the register.
  logic signed [1:0] period;
  logic              slot;
  logic [6:0]        divisor;
  logic signed [13:0] centre_twice;
  logic [8:0]        centred_offset, offset_used;

  assign divisor        = (step_used == 7'd0 || step_used > 7'd64) ? 7'd64 : step_used;
  assign centre_twice   = 14'sd16 + $signed({divisor, 7'd0}) - $signed({1'b0, dtc_gain});
  assign centred_offset = centre_twice < 14'sd0 ? 9'd0 : 9'(centre_twice >>> 5);
  assign offset_used    = automatic_mode ? centred_offset : dtc_offset;

  // Training periods go on alternate cycles, so that each is undone by the
  // next; a slot whose period did not fit the eight taps stays for the next
  // cycle, so that at ratios near 9, where two ring periods pass the taps,
  // the other half of the residues gets it. A slot of the step trim waits
  // for a code that can be borrowed, and three and four plain codes follow
  // borrowed ones in turn, so that where the residues repeat every four
  // cycles a borrowed residue comes back plain within the trim's reach.
  logic long_gap, borrow_before;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      slot          <= 1'b0;
      long_gap      <= 1'b0;
      borrow_before <= 1'b0;
    end else begin
      slot          <= (pattern & ~(slot & period != 2'sd0))
                     | (step_training & ~borrow_now & ~borrowed & ~borrow_aligned & ~(long_gap & borrow_before));
      long_gap      <= long_gap ^ borrow_now;
      borrow_before <= borrow_aligned;
    end
  end

  accumulator u_accumulator (
    .clk       (clk_ref),
    .rst_n     (reset_n),
    .run       (close | fraction_run),
    .period    (period),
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
    .step       (step_used),
    .offset     (offset_used),
    .slot       (slot),
    .borrow     (step_training),
    .period     (period),
    .borrow_now (borrow_now),
    .coarse     (dtc_c),
    .fine       (dtc_f),
    .borrowed   (borrowed)
  );

  // ---------------------------------------------------------------- step trim
  // The step trims from the loop's first closed cycle, and the gain's
  // training waits for it. A wake that keeps the gain keeps the step too.
  step_trim u_step_trim (
    .clk            (clk_ref),
    .rst_n          (reset_n),
    .load           (!automatic_mode),
    .start_step     (dtc_step),
    .restart        (acquire),
    .run            (track),
    .fraction_zero  (fraction == 16'd0),
    .early          (early),
    .borrowed       (borrowed),
    .coarse         (dtc_c),
    .step           (trim_step),
    .training       (step_training),
    .trained        (step_trained),
    .borrow_aligned (borrow_aligned)
  );

  // ---------------------------------------------------------------- gain trim
  // Training starts on the edge the step trim ends, in whatever gear the
  // filter is: a gain far off leaves a sawtooth of phase at near-integer
  // ratios that keeps the gear windows from balancing, so they cannot wait
  // for the gain. Below the last gear a training sign counts only where it
  // differs from the plain sign before it (lms.sv). The tracking steps after
  // training wait for the first settled window of the last gear but one, or
  // of a forced gear, as they do after a wake that keeps the gain.
  localparam logic [2:0] LAST_GEAR = 3'd5;

  logic settled, acquired;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      acquired <= 1'b0;
    else if (!track)
      acquired <= 1'b0;
    else if (settled && (gear == LAST_GEAR - 3'd1 || force_gear))
      acquired <= 1'b1;
  end

  // The sign captured before a rising edge belongs to the residue of two
  // edges earlier: one edge to the DTC code, one to the detector decision.
  logic [15:0]       residue_delay, residue_aligned;
  logic signed [1:0] period_delay, period_aligned;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      residue_delay   <= 16'd0;
      residue_aligned <= 16'd0;
      period_delay    <= 2'sd0;
      period_aligned  <= 2'sd0;
    end else begin
      residue_delay   <= residue;
      residue_aligned <= residue_delay;
      period_delay    <= period;
      period_aligned  <= period_delay;
    end
  end

  // While the step trim runs the gain follows it: the right gain is
  // 16 x 20 ns / (N.F x fine LSB), and the trimmed step is the coarse tap in
  // fine LSB, so for a tap of 400 ps the gain is 800 x step / N.F. The
  // divider runs again each time it ends, on N.F in sixteenths, so a ratio
  // written in lock is taken within two divisions.
  localparam logic signed [17:0] SEED_NUMERATOR = 18'sd102400;   // 800 x 2^3 x 16

  logic               seed_kick, seed_done;
  logic signed [11:0] seed_quotient;
  logic [17:0]        seed_product;
  logic [12:0]        seed_gain;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      seed_kick <= 1'b1;
    else
      seed_kick <= 1'b0;
  end

  ratio u_seed_ratio (
    .clk         (clk_ref),
    .rst_n       (reset_n),
    .start       (seed_kick | seed_done),
    .numerator   (SEED_NUMERATOR),
    .denominator ({4'd0, n_integer, fraction[15:12]}),
    .done        (seed_done),
    .quotient    (seed_quotient)
  );

  assign seed_product = seed_quotient[10:0] * divisor;
  assign seed_gain    = (seed_product + 18'd4 > 18'h0FFFF) ? 13'h1FFF : 13'((seed_product + 18'd4) >> 3);

  lms u_lms (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .load          (!automatic_mode || force_gain),
    .start_gain    (gain_manual),
    .seeding       (step_training),
    .seed_gain     (seed_gain),
    .restart       (acquire),
    .adapt         (track && (acquired || !trained) && !force_gain && step_trained),
    .fraction_zero (fraction == 16'd0),
    .last_gear     (gear == LAST_GEAR),
    .early         (early),
    .residue       (residue_aligned),
    .period        (period_aligned),
    .gain          (lms_gain),
    .trained       (trained),
    .pattern       (pattern)
  );

  // ---------------------------------------------------------------- tuning path
  // The sign of a training period shows the gain error, and the pattern
  // balances every window, so those signs stay out of the gear and lock
  // sums. The filter itself still takes them.
  logic [2:0] gear_hold;
  logic       skip;

  assign skip = period_aligned != 2'sd0 || borrow_aligned;

  always_comb begin
    if (force_gear)
      gear_hold = (forced_gear == 3'd0 || forced_gear > LAST_GEAR) ? LAST_GEAR : forced_gear;
    else
      gear_hold = 3'd0;
  end

  pi_filter u_pi_filter (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .run           (close),
    .active        (active),
    .early         (early),
    .skip          (skip),
    .preset_word   (preset_word),
    .gear_start    (automatic_mode ? 3'd0 : gear_start),
    .gear_hold     (gear_hold),
    .gear_drop     (drop),
    .strict        (automatic_mode),
    .word_up       (word_up),
    .word_down     (word_down),
    .gear          (gear),
    .integral_word (integral_word),
    .clamped       (clamped),
    .settled       (settled)
  );

  logic [5:0] modulator_code;
  logic       modulator_dither;

  dsm u_dsm (
    .clk          (clk_ref),
    .rst_n        (reset_n),
    .word_up      (word_up),
    .word_down    (word_down),
    .select_down  (early),
    .integral_low (integral_word[5:0]),
    .dac_code     (modulator_code),
    .dither       (modulator_dither)
  );

  // A held or forced DAC code carries no dither.
  assign dac_d    = force_code ? forced_code
                  : (automatic_mode && hold_dac) ? sequence_code : modulator_code;
  assign dac_dith = (force_code || (automatic_mode && hold_dac)) ? 1'b0 : modulator_dither;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      fine_word <= 12'd2048;
    else
      fine_word <= early ? word_down : word_up;
  end

  // ---------------------------------------------------------------- lock
  lock_detector u_lock_detector (
    .clk       (clk_ref),
    .rst_n     (reset_n),
    .run       (track),
    .last_gear (gear == LAST_GEAR),
    .first_gear(gear <= 3'd1),
    .trained   (trained),
    .edges     (edges),
    .early     (early),
    .skip      (skip),
    .clamped   (clamped),
    .lock      (lock),
    .loss      (loss),
    .drop      (drop)
  );

  // ---------------------------------------------------------------- status
  assign status          = {2'd0, (track && !force_code) ? integral_code : dac_d,
                            band, trained, resting, parked, lock};
  assign sequence_status = {gear, step, loss_count};

endmodule

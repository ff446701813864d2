// ============================================================================
// lms_tb.sv : direction, freezing and training of the gain trim
// ============================================================================
`timescale 1ns/1ps

module lms_tb;

  localparam int TRUE_GAIN = 2650;

  logic        clk = 1'b0, rst_n = 1'b1;
  logic        load = 1'b1, restart = 1'b0, adapt = 1'b0, fraction_zero = 1'b0, early = 1'b0;
  logic        last_gear = 1'b1;
  bit          stuck = 1'b0;
  logic [12:0] start_gain = 13'd2650;
  logic        seeding = 1'b0;
  logic [12:0] seed_gain = 13'd0;
  logic [15:0] residue = 16'd0;
  logic signed [1:0] period = 2'sd0;
  logic        slot = 1'b0;
  logic [12:0] gain;
  logic        trained, pattern;
  logic [15:0] step = 16'd9362;
  logic        hold_residue = 1'b0;
  int          seed = 11;

  lms dut (.*);

  always #10.0 clk = ~clk;

  // ---------------------------------------------------------------- detector model
  // The divider edge leads the delayed reference by (gain - true) times the
  // residue offset, plus noise of a quarter of the largest error. A training
  // period takes one whole period off the residue it moves.
  always @(negedge clk) begin
    real error, offset;
    if (!hold_residue)
      residue = residue + step;
    slot   = pattern && !slot;
    period = !slot ? 2'sd0 : residue[15] ? 2'sd1 : -2'sd1;
    offset = (real'(residue) - 32768.0) / 65536.0 - real'(period);
    error  = real'(int'(gain) - TRUE_GAIN) * offset + 40.0 * ($itor($urandom(seed) % 1000) / 1000.0 - 0.5);
    early  = #2 (stuck ? 1'b1 : error < 0.0);
  end

  `include "checks.svh"

  task automatic train(input int from, input int cycles);
    @(negedge clk);
    start_gain = 13'(from);
    load = 1'b1;
    @(negedge clk);
    load    = 1'b0;
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    adapt   = 1'b1;
    repeat (cycles) @(negedge clk);
    adapt = 1'b0;
  endtask

  initial begin
    int trained_at;
    bit early_pattern, late_pattern;
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;

    train(2400, 1500);
    report("a gain too small grows", int'(gain) > 2600 && int'(gain) < 2700,
           $sformatf("2400 to %0d, true %0d", gain, TRUE_GAIN));
    train(2900, 1500);
    report("a gain too large shrinks", int'(gain) > 2600 && int'(gain) < 2700,
           $sformatf("2900 to %0d, true %0d", gain, TRUE_GAIN));

    // training ends no earlier than 512 cycles and needs reversals
    @(negedge clk);
    start_gain = 13'd2650;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    adapt = 1'b1;
    trained_at = -1;
    for (int cycle = 0; cycle < 1000; cycle++) begin
      @(negedge clk);
      if (trained && trained_at < 0) trained_at = cycle;
      if (cycle == 100) early_pattern = pattern;
      if (cycle == 900) late_pattern = pattern;
    end
    adapt = 1'b0;
    report("trained after 512 cycles, not before", trained_at >= 511 && trained_at < 600,
           $sformatf("trained at cycle %0d", trained_at));
    report("training pattern on until trained", early_pattern && !late_pattern,
           $sformatf("cycle 100: %0d, cycle 900: %0d", early_pattern, late_pattern));

    // below the last gear a training sign that repeats the plain sign before
    // it, as a loop still pulling in gives, leaves the gain; in the last gear
    // the same signs move it
    stuck = 1'b1;
    last_gear = 1'b0;
    train(2400, 200);
    report("below the last gear a repeated sign leaves the gain", gain == 13'd2400, $sformatf("gain %0d", gain));
    last_gear = 1'b1;
    train(2400, 200);
    report("in the last gear the same signs move it", gain != 13'd2400, $sformatf("gain %0d", gain));
    stuck = 1'b0;
    last_gear = 1'b0;
    train(2400, 1500);
    report("below the last gear a gain too small still grows", int'(gain) > 2600 && int'(gain) < 2700,
           $sformatf("2400 to %0d, true %0d", gain, TRUE_GAIN));
    last_gear = 1'b1;

    train(2400, 20);
    fraction_zero = 1'b1;
    train(2400, 500);
    report("frozen with F = 0", gain == 13'd2400, $sformatf("gain %0d", gain));
    fraction_zero = 1'b0;

    // after training only a moving residue steers the gain
    train(2650, 700);
    report("trained before the still-residue run", trained, $sformatf("trained %0d", trained));
    @(negedge clk);
    start_gain = gain;
    hold_residue = 1'b1;
    adapt = 1'b1;
    repeat (500) @(negedge clk);
    adapt = 1'b0;
    report("frozen on a still residue", int'(gain) >= int'(start_gain) - 17 && int'(gain) <= int'(start_gain) + 17,
           $sformatf("gain %0d after 500 still cycles from %0d", gain, start_gain));
    hold_residue = 1'b0;

    // tracking steps of 1/8 LSB keep the trained gain from wandering
    train(2650, 700);
    begin
      int low, high;
      low  = int'(gain);
      high = int'(gain);
      adapt = 1'b1;
      repeat (4000) begin
        @(negedge clk);
        if (int'(gain) < low)  low  = int'(gain);
        if (int'(gain) > high) high = int'(gain);
      end
      adapt = 1'b0;
      report("tracked gain within 8 of the true gain", low >= TRUE_GAIN - 8 && high <= TRUE_GAIN + 8,
             $sformatf("gain %0d to %0d over 4000 tracking cycles", low, high));
    end

    // while the step trim runs the gain takes the seed each cycle, and a
    // load still comes first
    @(negedge clk);
    load = 1'b0;
    seeding = 1'b1;
    seed_gain = 13'd1234;
    @(negedge clk);
    report("seeding sets the gain", gain == 13'd1234, $sformatf("gain %0d", gain));
    seed_gain = 13'd3210;
    @(negedge clk);
    report("the gain follows the seed", gain == 13'd3210, $sformatf("gain %0d", gain));
    start_gain = 13'd2000;
    load = 1'b1;
    @(negedge clk);
    report("a load comes before the seed", gain == 13'd2000, $sformatf("gain %0d", gain));
    load = 1'b0;
    seeding = 1'b0;
    @(negedge clk);
    report("the gain holds once seeding ends", gain == 13'd2000, $sformatf("gain %0d", gain));

    summary("lms_tb");
    $finish;
  end

endmodule

// ============================================================================
// lock_detector_tb.sv : lock, loss of lock and gear return
// ============================================================================
`timescale 1ns/1ps

module lock_detector_tb;

  typedef enum int {ALTERNATING, EARLY, BIASED, BOUNDARY, TRAINING} signs_t;

  logic        clk = 1'b0, rst_n = 1'b1;
  logic        run = 1'b0, trained = 1'b0, early = 1'b0, skip = 1'b0, clamped = 1'b0;
  bit          training = 1'b0;
  logic        last_gear, first_gear;
  int          gear = 0;
  logic [11:0] edges = 12'd0;
  logic        lock, loss, drop;
  int          rate_skip = 0, losses = 0, drops = 0, lock_cycle = -1;
  signs_t      signs = ALTERNATING;

  lock_detector dut (.*);

  always #10.0 clk = ~clk;

  // The filter steps back one gear on each drop, down to gear 1.
  assign last_gear  = gear == 5;
  assign first_gear = gear <= 1;

  always @(posedge clk)
    if (drop && gear > 1)
      gear <= gear - 1;

  // One divider edge a cycle, less one edge every rate_skip cycles. A biased
  // pattern gives three early signs in four, a part sum of -32, and the
  // boundary pattern eleven in sixteen, a part sum of -24. The training
  // pattern puts an early sign on every even cycle, a training period while
  // training is set, and alternates on the odd cycles.
  int cycle = 0;
  always @(posedge clk) begin
    cycle++;
    if (!(rate_skip > 0 && cycle % rate_skip == 0))
      edges <= edges + 12'd1;
    case (signs)
      ALTERNATING: early <= cycle[0];
      EARLY:       early <= 1'b1;
      BOUNDARY:    early <= cycle[3:0] < 4'd11;
      TRAINING:    early <= !cycle[0] || cycle[1];
      default:     early <= cycle[1:0] != 2'd0;
    endcase
    skip <= training && !cycle[0];
    if (loss) losses++;
    if (drop) drops++;
    if (lock && lock_cycle < 0) lock_cycle = cycle;
  end

  `include "checks.svh"

  task automatic enter_last_gear();
    gear    = 5;
    trained = 1'b1;
  endtask

  task automatic leave_last_gear();
    gear = 4;
  endtask

  task automatic restart();
    signs = ALTERNATING;
    run = 1'b0;
    repeat (2) @(posedge clk);
    run = 1'b1;
  endtask

  initial begin
    int entry;

    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    run = 1'b1;

    repeat (600) @(posedge clk);
    report("no lock before the last gear and training", !lock, "");

    // the count runs beside training, and lock waits for the trained flag
    gear = 5;
    repeat (600) @(posedge clk);
    #1;
    report("no lock in the last gear before training ends", !lock && lock_cycle < 0, "");
    trained = 1'b1;
    entry = cycle;
    repeat (3) @(posedge clk);
    #1;
    report("lock as training ends after a passed window", lock && lock_cycle - entry <= 2,
           $sformatf("lock %0d cycles after the trained flag", lock_cycle - entry));

    // training signs stay out of the part sums
    restart();
    lock_cycle = -1;
    signs = TRAINING;
    repeat (600) @(posedge clk);
    #1;
    report("no lock with the training signs counted", !lock && lock_cycle < 0, "");
    restart();
    signs = TRAINING;
    training = 1'b1;
    entry = cycle;
    repeat (300) @(posedge clk);
    #1;
    report("lock with the training signs skipped",
           lock && lock_cycle - entry >= 256 && lock_cycle - entry <= 262,
           $sformatf("lock %0d cycles after the start", lock_cycle - entry));
    training = 1'b0;
    restart();
    lock_cycle = -1;
    gear = 0;
    trained = 1'b0;
    repeat (4) @(posedge clk);

    // a part with 48 of 64 signs alike holds lock off
    signs = BIASED;
    enter_last_gear();
    repeat (530) @(posedge clk);
    #1;
    report("no lock with a part sum beyond 24", !lock && lock_cycle < 0, "");

    // leaving the last gear before lock starts the window again
    signs = BOUNDARY;
    leave_last_gear();
    repeat (2) @(posedge clk);
    enter_last_gear();
    entry = cycle;
    repeat (100) @(posedge clk);
    leave_last_gear();
    repeat (2) @(posedge clk);
    enter_last_gear();
    entry = cycle;
    repeat (300) @(posedge clk);
    #1;
    report("lock 256 cycles after the last entry, part sums of 24",
           lock && lock_cycle - entry >= 256 && lock_cycle - entry <= 260,
           $sformatf("lock %0d cycles after entry", lock_cycle - entry));
    signs = ALTERNATING;

    rate_skip = 300;
    repeat (1024) @(posedge clk);
    #1;
    report("a count off by 1 keeps lock", lock && losses == 0, $sformatf("%0d losses", losses));

    // a run of 32 drops the last gear and keeps lock
    signs = EARLY;
    repeat (33) @(posedge clk);
    #1;
    signs = ALTERNATING;
    repeat (8) @(posedge clk);
    #1;
    report("32 equal signs drop a gear, lock kept", drops == 1 && gear == 4 && lock && losses == 0,
           $sformatf("%0d drops, gear %0d, %0d losses", drops, gear, losses));

    // each further 16 drop one more gear, and 64 in gear 1 are loss of lock
    enter_last_gear();
    signs = EARLY;
    repeat (32 + 3 * 16 + 8) @(posedge clk);
    #1;
    report("16 more equal signs drop each gear down to gear 1, lock kept",
           drops == 5 && gear == 1 && lock && losses == 0,
           $sformatf("%0d drops, gear %0d, %0d losses", drops, gear, losses));
    repeat (64) @(posedge clk);
    #1;
    report("a run of 64 in gear 1 after the drops is loss of lock", drops == 5 && !lock && losses == 1,
           $sformatf("%0d drops, %0d losses", drops, losses));

    // equal signs drop the last gear without lock too
    restart();
    signs = EARLY;
    enter_last_gear();
    trained = 1'b0;
    repeat (34) @(posedge clk);
    #1;
    report("32 equal signs drop the last gear out of lock", drops == 6 && !lock,
           $sformatf("%0d drops", drops));

    // and nothing below the last gear
    leave_last_gear();
    signs = ALTERNATING;
    repeat (2) @(posedge clk);
    signs = EARLY;
    repeat (60) @(posedge clk);
    report("equal signs below the last gear drop nothing", drops == 6 && losses == 1,
           $sformatf("%0d drops, %0d losses", drops, losses));

    // count off by 2
    signs = ALTERNATING;
    lock_cycle = -1;
    enter_last_gear();
    repeat (600) @(posedge clk);
    #1;
    report("lock again", lock, "");
    rate_skip = 100;
    repeat (600) @(posedge clk);
    #1;
    report("a count off by 2 is loss of lock", !lock && losses == 2, $sformatf("%0d losses", losses));

    rate_skip = 0;
    repeat (600) @(posedge clk);
    #1;
    report("lock after the count recovers", lock, "");
    clamped = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    report("integrator at its clamp is loss of lock", !lock && losses >= 3, $sformatf("%0d losses", losses));
    clamped = 1'b0;

    repeat (600) @(posedge clk);
    run = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    report("closed loop off clears lock", !lock, "");

    summary("lock_detector_tb");
    $finish;
  end

endmodule

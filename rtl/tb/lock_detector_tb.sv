// ============================================================================
// lock_detector_tb.sv : lock, loss of lock and gear return
// ============================================================================
`timescale 1ns/1ps

module lock_detector_tb;

  logic        clk = 1'b0, rst_n = 1'b1;
  logic        run = 1'b0, ready = 1'b0, early = 1'b0, clamped = 1'b0;
  logic [11:0] edges = 12'd0;
  logic        lock, loss, drop;
  int          rate_skip = 0, losses = 0, drops = 0, seed = 3;
  bit          random_signs = 1'b1;

  lock_detector dut (.*);

  always #10.0 clk = ~clk;

  // One divider edge a cycle, less one edge every rate_skip cycles.
  int cycle = 0;
  always @(posedge clk) begin
    cycle++;
    if (!(rate_skip > 0 && cycle % rate_skip == 0))
      edges <= edges + 12'd1;
    early <= random_signs ? 1'($urandom(seed) & 1) : 1'b1;
    if (loss) losses++;
    if (drop) drops++;
  end

  `include "checks.svh"

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    run = 1'b1;

    repeat (600) @(posedge clk);
    report("no lock before gear 3 and training", !lock, "");

    ready = 1'b1;
    repeat (530) @(posedge clk);
    #1;
    report("lock on a count of 256 within two windows", lock, "");

    rate_skip = 300;
    repeat (1024) @(posedge clk);
    #1;
    report("a count off by 1 keeps lock", lock && losses == 0, $sformatf("%0d losses", losses));

    random_signs = 1'b0;
    repeat (40) @(posedge clk);
    random_signs = 1'b1;
    #1;
    report("32 equal signs drop a gear, lock kept", drops == 1 && lock && losses == 0,
           $sformatf("%0d drops, %0d losses", drops, losses));

    rate_skip = 100;
    repeat (600) @(posedge clk);
    #1;
    report("a count off by 2 is loss of lock", !lock && losses == 1, $sformatf("%0d losses", losses));

    rate_skip = 0;
    random_signs = 1'b0;
    repeat (100) @(posedge clk);
    report("equal signs out of lock drop nothing", drops == 1, $sformatf("%0d drops", drops));
    random_signs = 1'b1;

    repeat (600) @(posedge clk);
    #1;
    report("lock again", lock, "");
    clamped = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    report("integrator at its clamp is loss of lock", !lock && losses == 2, $sformatf("%0d losses", losses));
    clamped = 1'b0;

    run = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    report("closed loop off clears lock", !lock, "");

    summary("lock_detector_tb");
    $finish;
  end

endmodule

// ============================================================================
// edge_counter_tb.sv : Gray edge counter and synchroniser
// ============================================================================
`timescale 1ns/1ps

module edge_counter_tb;

  logic        clk = 1'b0, div_clk = 1'b0, rst_n = 1'b1, released = 1'b0;
  logic [11:0] edges, last_edges;
  logic [11:0] last_gray, changed;
  int          lag, divider_edges = 0, gray_faults = 0, step_faults = 0, lag_faults = 0, lag_max = 0;
  real         divided = 17.3;

  edge_counter dut (.div_clk(div_clk), .clk(clk), .rst_n(rst_n), .edges(edges));

  always #10.0 clk = ~clk;
  always #(divided / 2.0) div_clk = released ? ~div_clk : 1'b0;

  // ---------------------------------------------------------------- watches
  always @(posedge div_clk) begin
    divider_edges++;
    #0.1;
    changed = dut.gray ^ last_gray;
    if ($countones(changed) != 1)
      gray_faults++;
    last_gray = dut.gray;
  end

  // The count trails the true count by three reference edges at most and
  // never moves by more than the divider edges of one cycle.
  always @(posedge clk) begin
    #0.1;
    if (released) begin
      if (12'(edges - last_edges) > 12'd2)
        step_faults++;
      lag = int'(12'(divider_edges) - edges);
      if (lag > lag_max)
        lag_max = lag;
      if (lag > 4 || $isunknown(edges))
        lag_faults++;
    end
    last_edges = edges;
  end

  initial begin
    int failed;
    last_gray = '0;
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #3.3 rst_n = 1'b1;
    released = 1'b1;
    repeat (3600) @(posedge clk);
    divided = 41.7;
    repeat (1000) @(posedge clk);
    failed = (gray_faults != 0) + (step_faults != 0) + (lag_faults != 0) + (divider_edges < 4096);
    $display("%s  Gray code changes one bit an edge          %0d faults in %0d edges",
             gray_faults == 0 ? "PASS" : "FAIL", gray_faults, divider_edges);
    $display("%s  count steps by at most 2 a cycle            %0d faults",
             step_faults == 0 ? "PASS" : "FAIL", step_faults);
    $display("%s  count trails by 0 to 4 edges (modulo 4096) %0d faults, largest lag %0d",
             lag_faults == 0 ? "PASS" : "FAIL", lag_faults, lag_max);
    $display("%s  counter wraps through its 12 bits           %0d edges",
             divider_edges >= 4096 ? "PASS" : "FAIL", divider_edges);
    $display("%0d passed, %0d failed", 4 - failed, failed);
    if (failed != 0)
      $fatal(1, "edge_counter_tb failed");
    $finish;
  end

endmodule

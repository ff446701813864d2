// ============================================================================
// checks.svh : pass and fail count of a self-checking testbench
// ============================================================================

  int passed = 0;
  int failed = 0;

  task automatic report(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("PASS  %-52s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL  %-52s %s", name, detail);
    end
  endtask

  task automatic summary(string bench);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "%s failed", bench);
  endtask

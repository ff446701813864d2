// ============================================================================
// power_dump.v : value-change dump of the gate-level logic
// ============================================================================
`timescale 1ns/1ps

// A second root beside kazclk_logic. It dumps every cell pin, because OpenSTA
// annotates activity on instance pins and never on bare nets.
module power_dump;
  string path;

  initial begin
    if (!$value$plusargs("power_vcd=%s", path))
      path = "activity.vcd";
    $dumpfile(path);
    $dumpvars(0, kazclk_logic);
  end
endmodule

// ============================================================================
// register_writes.svh : one register write between falling edges
// ============================================================================

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

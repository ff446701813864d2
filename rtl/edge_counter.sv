// ============================================================================
// edge_counter.sv : divider-edge Gray counter and synchroniser
// ============================================================================
`timescale 1ns/1ps

module edge_counter #(
  parameter int WIDTH = 12
) (
  input  logic             div_clk,
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] edges
);

  logic [WIDTH-1:0] binary, binary_next, gray, meta, synced, decoded;

  // ---------------------------------------------------------------- divider domain
  // Reset leaves asynchronously to div_clk. The divider is held in restart
  // for the cycles after reset, so no divider edge can meet its release.
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // ---------------------------------------------------------------- reference domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta   <= '0;
      synced <= '0;
    end else begin
      meta   <= gray;
      synced <= meta;
    end
  end

  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign decoded[i] = ^(synced >> i);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      edges <= '0;
    else
      edges <= decoded;
  end

endmodule

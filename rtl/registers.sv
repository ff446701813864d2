// ============================================================================
// registers.sv : write-only loop register block
// ============================================================================
`timescale 1ns/1ps

module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        write_enable,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,

  output logic        close,
  output logic [4:0]  n_integer,
  output logic [15:0] fraction,
  output logic [3:0]  band,
  output logic [11:0] preset_word,
  output logic [12:0] dtc_gain,
  output logic [6:0]  dtc_step,
  output logic [8:0]  dtc_offset,
  output logic [4:0]  enables,
  output logic [1:0]  gear_start
);

  // ---------------------------------------------------------------- addresses
  localparam logic [3:0] ADDR_CONTROL  = 4'h0;
  localparam logic [3:0] ADDR_INTEGER  = 4'h1;
  localparam logic [3:0] ADDR_FRACTION = 4'h2;
  localparam logic [3:0] ADDR_BAND     = 4'h3;
  localparam logic [3:0] ADDR_PRESET   = 4'h4;
  localparam logic [3:0] ADDR_GAIN     = 4'h5;
  localparam logic [3:0] ADDR_STEP     = 4'h6;
  localparam logic [3:0] ADDR_OFFSET   = 4'h7;
  localparam logic [3:0] ADDR_ENABLE   = 4'h8;
  localparam logic [3:0] ADDR_TEST     = 4'h9;

  // ---------------------------------------------------------------- write port
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      close       <= 1'b0;
      n_integer   <= 5'd17;
      fraction    <= 16'h4000;
      band        <= 4'd8;
      preset_word <= 12'd2048;
      dtc_gain    <= 13'd2650;
      dtc_step    <= 7'd64;
      dtc_offset  <= 9'd32;
      enables     <= 5'b00000;
      gear_start  <= 2'd0;
    end else if (write_enable) begin
      case (address)
        ADDR_CONTROL:  close       <= write_data[0];
        ADDR_INTEGER:  n_integer   <= write_data[4:0];
        ADDR_FRACTION: fraction    <= write_data;
        ADDR_BAND:     band        <= write_data[3:0];
        ADDR_PRESET:   preset_word <= write_data[11:0];
        ADDR_GAIN:     dtc_gain    <= write_data[12:0];
        ADDR_STEP:     dtc_step    <= write_data[6:0];
        ADDR_OFFSET:   dtc_offset  <= write_data[8:0];
        ADDR_ENABLE:   enables     <= write_data[4:0];
        ADDR_TEST:     gear_start  <= write_data[1:0];
        default: ;
      endcase
    end
  end

endmodule

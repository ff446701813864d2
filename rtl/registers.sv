// ============================================================================
// registers.sv : loop register block with read-back
// ============================================================================
`timescale 1ns/1ps

module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        write_enable,
  input  logic [4:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  output logic        close,
  output logic        start,
  output logic        standby,
  output logic [4:0]  n_integer,
  output logic [15:0] fraction,
  output logic [3:0]  band,
  output logic [11:0] preset_word,
  output logic [12:0] dtc_gain,
  output logic [6:0]  dtc_step,
  output logic [8:0]  dtc_offset,
  output logic [4:0]  enables,
  output logic [2:0]  gear_start,
  output logic [1:0]  out_select,
  output logic [7:0]  ldo_wait,
  output logic [7:0]  wake_wait,
  output logic        force_band,
  output logic        force_code,
  output logic        force_gain,
  output logic        force_gear,
  output logic [5:0]  forced_code,
  output logic [2:0]  forced_gear,

  input  logic [15:0] status,
  input  logic [12:0] gain_status,
  input  logic [7:0]  step_status,
  input  logic [15:0] sequence_status
);

  // ---------------------------------------------------------------- addresses
  localparam logic [4:0] ADDR_CONTROL  = 5'h00;
  localparam logic [4:0] ADDR_INTEGER  = 5'h01;
  localparam logic [4:0] ADDR_FRACTION = 5'h02;
  localparam logic [4:0] ADDR_BAND     = 5'h03;
  localparam logic [4:0] ADDR_PRESET   = 5'h04;
  localparam logic [4:0] ADDR_GAIN     = 5'h05;
  localparam logic [4:0] ADDR_STEP     = 5'h06;
  localparam logic [4:0] ADDR_OFFSET   = 5'h07;
  localparam logic [4:0] ADDR_ENABLE   = 5'h08;
  localparam logic [4:0] ADDR_TEST     = 5'h09;
  localparam logic [4:0] ADDR_OUTPUT   = 5'h0A;
  localparam logic [4:0] ADDR_LDO      = 5'h0B;
  localparam logic [4:0] ADDR_FORCE    = 5'h0C;
  localparam logic [4:0] ADDR_STATUS   = 5'h0D;
  localparam logic [4:0] ADDR_GAIN_IN  = 5'h0E;
  localparam logic [4:0] ADDR_SEQUENCE = 5'h0F;
  localparam logic [4:0] ADDR_WAKE     = 5'h10;
  localparam logic [4:0] ADDR_STEP_IN  = 5'h11;

  // ---------------------------------------------------------------- waits
  // Reset values of the waits, in units of 16 reference cycles: 3.2 us for
  // VREG at cold start and 1.92 us for the LDO alone at wake.
  localparam logic [7:0] LDO_WAIT_RESET  = 8'd10;
  localparam logic [7:0] WAKE_WAIT_RESET = 8'd2;

  // ---------------------------------------------------------------- write port
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      close       <= 1'b0;
      start       <= 1'b0;
      standby     <= 1'b0;
      n_integer   <= 5'd17;
      fraction    <= 16'h4000;
      band        <= 4'd8;
      preset_word <= 12'd2048;
      dtc_gain    <= 13'd1900;
      dtc_step    <= 7'd40;
      dtc_offset  <= 9'd32;
      enables     <= 5'b00000;
      gear_start  <= 3'd0;
      out_select  <= 2'd0;
      ldo_wait    <= LDO_WAIT_RESET;
      wake_wait   <= WAKE_WAIT_RESET;
      force_band  <= 1'b0;
      force_code  <= 1'b0;
      force_gain  <= 1'b0;
      force_gear  <= 1'b0;
      forced_code <= 6'd32;
      forced_gear <= 3'd5;
    end else if (write_enable) begin
      case (address)
        ADDR_CONTROL:  {standby, start, close} <= write_data[2:0];
        ADDR_INTEGER:  n_integer   <= write_data[4:0];
        ADDR_FRACTION: fraction    <= write_data;
        ADDR_BAND:     band        <= write_data[3:0];
        ADDR_PRESET:   preset_word <= write_data[11:0];
        ADDR_GAIN:     dtc_gain    <= write_data[12:0];
        ADDR_STEP:     dtc_step    <= write_data[6:0];
        ADDR_OFFSET:   dtc_offset  <= write_data[8:0];
        ADDR_ENABLE:   enables     <= write_data[4:0];
        ADDR_TEST:     gear_start  <= write_data[2:0];
        ADDR_OUTPUT:   out_select  <= write_data[1:0];
        ADDR_LDO:      ldo_wait    <= write_data[7:0];
        ADDR_WAKE:     wake_wait   <= write_data[7:0];
        ADDR_FORCE: begin
          {force_gear, force_gain, force_code, force_band} <= write_data[3:0];
          forced_code <= write_data[9:4];
          forced_gear <= write_data[14:12];
        end
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------- read port
  always_comb begin
    case (address)
      ADDR_CONTROL:  read_data = {13'd0, standby, start, close};
      ADDR_INTEGER:  read_data = {11'd0, n_integer};
      ADDR_FRACTION: read_data = fraction;
      ADDR_BAND:     read_data = {12'd0, band};
      ADDR_PRESET:   read_data = {4'd0, preset_word};
      ADDR_GAIN:     read_data = {3'd0, dtc_gain};
      ADDR_STEP:     read_data = {9'd0, dtc_step};
      ADDR_OFFSET:   read_data = {7'd0, dtc_offset};
      ADDR_ENABLE:   read_data = {11'd0, enables};
      ADDR_TEST:     read_data = {13'd0, gear_start};
      ADDR_OUTPUT:   read_data = {14'd0, out_select};
      ADDR_LDO:      read_data = {8'd0, ldo_wait};
      ADDR_FORCE:    read_data = {1'b0, forced_gear, 2'd0, forced_code,
                                  force_gear, force_gain, force_code, force_band};
      ADDR_STATUS:   read_data = status;
      ADDR_GAIN_IN:  read_data = {3'd0, gain_status};
      ADDR_SEQUENCE: read_data = sequence_status;
      ADDR_WAKE:     read_data = {8'd0, wake_wait};
      ADDR_STEP_IN:  read_data = {8'd0, step_status};
      default:       read_data = 16'd0;
    endcase
  end

endmodule

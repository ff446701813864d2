// ============================================================================
// step_trim.sv : sign-sign trim of the DTC step, fine loads per coarse tap
// ============================================================================
`timescale 1ns/1ps

module step_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [6:0] start_step,
  input  logic       restart,
  input  logic       run,
  input  logic       fraction_zero,
  input  logic       early,
  input  logic       borrowed,
  input  logic [2:0] coarse,
  output logic [6:0] step,
  output logic       training,
  output logic       trained,
  output logic       borrow_aligned
);

  // ---------------------------------------------------------------- settings
  localparam int          BITS    = 6;              // trim bits below the load
  localparam int          REACH   = 8;              // cycles a plain code may lie from a borrowed one
  localparam int          FIRST   = 128;            // a whole load a vote up to here,
  localparam int          SECOND  = 256;            // a quarter load up to here,
  localparam int          CYCLES  = 384;            // a sixteenth up to the end
  localparam logic [12:0] LOWEST  = 13'(8 << BITS); // the DTC fit's own range, 8 to 64 loads
  localparam logic [12:0] HIGHEST = 13'((64 << BITS) - 1);

  logic [12:0] track, amount, start_track;
  logic [6:0]  start_load;
  logic [8:0]  cycles;
  logic [2:0]  taps [0:REACH];
  logic        borrows [0:REACH];
  logic        signs [1:REACH];
  logic signed [4:0] vote;

  // ---------------------------------------------------------------- aligned codes
  // The code on the pins is decided on by the sign two edges later, as the
  // gain trim's residue is. Its own tap is the tap before a borrow. The
  // aligned cycle and the REACH cycles before it are kept with their signs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index <= REACH; index++) begin
        taps[index]    <= 3'd0;
        borrows[index] <= 1'b0;
      end
      for (int index = 1; index <= REACH; index++)
        signs[index] <= 1'b0;
    end else begin
      taps[0]    <= coarse + {2'd0, borrowed};
      borrows[0] <= borrowed;
      for (int index = 1; index <= REACH; index++) begin
        taps[index]    <= taps[index - 1];
        borrows[index] <= borrows[index - 1];
      end
      signs[1] <= early;
      for (int index = 2; index <= REACH; index++)
        signs[index] <= signs[index - 1];
    end
  end

  assign borrow_aligned = borrows[0];

  // ---------------------------------------------------------------- votes
  // A borrowed code lies one tap down with the step added to its fine load,
  // so it differs from its own code by the step less the true tap. Where a
  // borrowed and a plain code of the same own tap, up to REACH cycles apart,
  // got different signs, the borrowed one's sign votes: early means too
  // large a step.
  always_comb begin
    vote = 5'sd0;
    for (int back = 1; back <= REACH; back++)
      if (borrows[0] != borrows[back] && taps[0] == taps[back] && early != signs[back])
        vote = vote + (((borrows[0] ? early : signs[back]) == 1'b1) ? -5'sd1 : 5'sd1);
  end

  // ---------------------------------------------------------------- trim
  // A start of 0 or above 64 is taken as 64, as the DTC map takes a step,
  // and one below 8 as 8.
  assign start_load  = (start_step == 7'd0 || start_step > 7'd64) ? 7'd64
                     : (start_step < 7'd8) ? 7'd8 : start_step;
  assign start_track = (start_load == 7'd64) ? HIGHEST : {start_load, 6'd0};

  assign training = run && !trained && !fraction_zero;
  assign amount   = (cycles < 9'(FIRST)) ? 13'd64 : (cycles < 9'(SECOND)) ? 13'd16 : 13'd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track   <= 13'(40 << BITS);
      cycles  <= 9'd0;
      trained <= 1'b0;
    end else if (load) begin
      track   <= start_track;
      cycles  <= 9'd0;
      trained <= 1'b0;
    end else if (restart) begin
      cycles  <= 9'd0;
      trained <= 1'b0;
    end else if (run && fraction_zero) begin
      trained <= 1'b1;
    end else if (training) begin
      cycles <= cycles + 9'd1;
      if (cycles == 9'(CYCLES - 1))
        trained <= 1'b1;
      if (vote > 5'sd0)
        track <= (track > HIGHEST - amount) ? HIGHEST : track + amount;
      else if (vote < 5'sd0)
        track <= (track < LOWEST + amount) ? LOWEST : track - amount;
    end
  end

  // the trim rounded to a whole load
  assign step = 7'((track + 13'(1 << (BITS - 1))) >> BITS);

endmodule

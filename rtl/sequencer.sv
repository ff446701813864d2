// ============================================================================
// sequencer.sv : start-up, calibration, lock and standby sequencer
// ============================================================================
`timescale 1ns/1ps

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        standby,
  input  logic [7:0]  ldo_wait,
  input  logic [7:0]  wake_wait,
  input  logic        force_band,
  input  logic [3:0]  forced_band,
  input  logic        force_code,
  input  logic [5:0]  forced_code,
  input  logic [11:0] edges,
  input  logic [5:0]  integral_code,
  input  logic        loss,
  input  logic        ratio_low,
  input  logic        ratio_high,
  input  logic        ratio_write,

  output logic        running,
  output logic [4:0]  enables,
  output logic [3:0]  band,
  output logic [5:0]  code,
  output logic [11:0] preset,
  output logic        hold_dac,
  output logic        divider_run,
  output logic        fraction_run,
  output logic        close,
  output logic        track,
  output logic        acquire,
  output logic        parked,
  output logic        resting,
  output logic [7:0]  loss_count,
  output logic [4:0]  step
);

  // ---------------------------------------------------------------- lengths
  localparam int WAIT_BIAS     = 128;
  localparam int BAND_SETTLE   = 16;
  localparam int BAND_WINDOW   = 32;
  localparam int PAIR_WINDOW   = 64;
  localparam int DAC_SETTLE    = 32;
  localparam int DAC_WINDOW    = 256;
  localparam int CODE_SETTLE   = 16;
  localparam int WAKE_SETTLE   = 16;
  localparam int WAKE_WINDOW   = 256;
  localparam int BAND_STEPS    = 2;
  localparam int CODE_LOW      = 4;
  localparam int CODE_HIGH     = 59;
  localparam int CODE_MID      = 32;
  localparam int CODE_FIRST    = 16;
  localparam int CODE_SECOND   = 48;
  localparam int CENTRE_LOW    = 8;
  localparam int CENTRE_HIGH   = 55;

  // ---------------------------------------------------------------- steps
  typedef enum logic [4:0] {
    IDLE         = 5'd0,
    BIAS         = 5'd1,
    LDO          = 5'd2,
    BAND_SEARCH  = 5'd3,
    NEIGHBOUR    = 5'd4,
    DAC_FIRST    = 5'd5,
    DAC_SECOND   = 5'd6,
    INTERPOLATE  = 5'd7,
    RESTART      = 5'd8,
    TRACK        = 5'd9,
    PARK         = 5'd10,
    RECENTRE     = 5'd11,
    STANDBY      = 5'd12,
    WAKE_LDO     = 5'd13,
    WAKE_COUNT   = 5'd14,
    WAKE_CORRECT = 5'd15
  } step_t;

  step_t              state;
  logic [11:0]        timer;
  logic [11:0]        snapshot, measured;
  logic [11:0]        settle, window;
  logic               window_start, window_end;
  logic [1:0]         bit_index;
  logic               keep;
  logic [3:0]         band_after, neighbour, pair_band;
  logic [11:0]        pair_count, gap;
  logic [7:0]         band_gap;
  logic [1:0]         steps;
  logic               calibrated;
  logic               resume, retrain;
  logic signed [12:0] slope;

  assign step    = state;
  assign running = state != IDLE;
  assign track   = state == TRACK;
  assign parked  = state == PARK;
  assign resting = state == STANDBY || state == RECENTRE;
  // A wake from lock keeps the trained DTC gain, so only a hand-over that
  // follows a search, or a ratio written since the last training, restarts LMS.
  assign acquire = state == RESTART && !(resume && !retrain);

  // ---------------------------------------------------------------- outputs
  always_comb begin
    enables      = 5'b11111;
    hold_dac     = 1'b1;
    divider_run  = 1'b0;
    fraction_run = 1'b0;
    close        = 1'b0;
    case (state)
      IDLE:                 enables = 5'b00000;
      BIAS:                 enables = 5'b00001;
      LDO, WAKE_LDO:        enables = 5'b00111;
      RECENTRE, STANDBY:    enables = 5'b00101;
      // Every search counts against the whole ratio N.F, fraction included.
      BAND_SEARCH, NEIGHBOUR, DAC_FIRST, DAC_SECOND, INTERPOLATE, WAKE_COUNT, WAKE_CORRECT: begin
        divider_run  = 1'b1;
        fraction_run = 1'b1;
      end
      TRACK: begin
        hold_dac = 1'b0;
        close    = 1'b1;
      end
      default: ;
    endcase
  end

  // ---------------------------------------------------------------- count windows
  // The last binary step and the neighbour count 64 cycles, because two
  // 32-cycle counts off by one each can choose a band whose code for the
  // target lies outside CODE_LOW to CODE_HIGH.
  always_comb begin
    case (state)
      BAND_SEARCH: begin
        settle = 12'(BAND_SETTLE);
        window = (bit_index == 2'd0) ? 12'(PAIR_WINDOW) : 12'(BAND_WINDOW);
      end
      NEIGHBOUR:   begin settle = 12'(BAND_SETTLE); window = 12'(PAIR_WINDOW); end
      WAKE_COUNT:  begin settle = 12'(WAKE_SETTLE); window = 12'(WAKE_WINDOW); end
      default:     begin settle = 12'(DAC_SETTLE);  window = 12'(DAC_WINDOW);  end
    endcase
  end

  assign window_start = timer == settle;
  assign window_end   = timer == settle + window;
  assign measured     = edges - snapshot;

  // ---------------------------------------------------------------- band search
  // The last binary step counts an odd band. If it is slow, the neighbour
  // window counts the band above (below at the top band), and if it is fast,
  // the band below, so both bands of the pair are counted over 64 cycles.
  assign keep       = measured < window;
  assign band_after = keep ? band : band & ~(4'b0001 << bit_index);
  assign neighbour  = !keep ? band - 4'd1 : (band == 4'd15) ? 4'd14 : band + 4'd1;
  assign gap        = (measured > pair_count) ? measured - pair_count : pair_count - measured;

  function automatic logic [11:0] distance(input logic [11:0] count);
    return (count > 12'(PAIR_WINDOW)) ? count - 12'(PAIR_WINDOW) : 12'(PAIR_WINDOW) - count;
  endfunction

  // ---------------------------------------------------------------- code arithmetic
  logic               divide_start, divide_done;
  logic signed [17:0] numerator;
  logic        [12:0] denominator;
  logic signed [11:0] quotient;
  logic signed [12:0] code_next;
  logic [11:0]        c_first, c_second;

  assign slope = $signed({1'b0, c_second}) - $signed({1'b0, c_first});

  // The numerator is loaded from the window that has just ended, and held
  // to +-511 counts so that eighths of a code fit its 18 bits. A count that
  // far off gives a code far outside CODE_LOW to CODE_HIGH either way.
  logic signed [12:0] error_count, error_held;
  always_comb begin
    case (state)
      DAC_SECOND: error_count = 13'sd256 - $signed({1'b0, c_first});
      default:    error_count = $signed({1'b0, measured}) - 13'sd256;
    endcase
    error_held = (error_count > 13'sd511) ? 13'sd511 : (error_count < -13'sd511) ? -13'sd511 : error_count;
  end

  ratio u_ratio (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (numerator),
    .denominator (denominator),
    .done        (divide_done),
    .quotient    (quotient)
  );

  // The interpolation and the wake correction divide in eighths of a code.
  // The DAC holds the rounded code until the close, and the integrator
  // starts at the unrounded word, because the rounding alone could add half
  // a unit to the frequency error that gear 1 must pull in.
  logic signed [12:0] rounded;
  logic signed [3:0]  remainder;
  logic signed [6:0]  trim;

  assign rounded   = (13'(quotient) + 13'sd4) >>> 3;
  assign remainder = 4'(13'(quotient) - (rounded <<< 3));
  assign preset    = 12'($signed({1'b0, code, 6'd0}) +
                         ((state == RESTART || state == TRACK) ? 13'(trim) : 13'sd0));

  // A band step at standby moves the code by the gap of the two bands
  // counted at cold start, in 64-cycle counts at code 32, scaled by the DAC
  // slope, in whole codes.
  logic upward;

  assign upward = code > 6'(CENTRE_HIGH);

  always_comb begin
    case (state)
      INTERPOLATE: code_next = 13'(CODE_FIRST) + rounded;
      RECENTRE:    code_next = upward ? $signed({7'd0, code}) - 13'(quotient)
                                      : $signed({7'd0, code}) + 13'(quotient);
      default:     code_next = $signed({7'd0, code}) - rounded;
    endcase
  end

  // ---------------------------------------------------------------- sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= 12'd0;
      snapshot       <= 12'd0;
      band           <= 4'd8;
      code           <= 6'd0;
      bit_index      <= 2'd3;
      pair_band      <= 4'd0;
      pair_count     <= 12'd0;
      band_gap       <= 8'd0;
      trim           <= 7'sd0;
      c_first        <= 12'd0;
      c_second       <= 12'd0;
      steps          <= 2'd0;
      calibrated     <= 1'b0;
      resume         <= 1'b0;
      retrain        <= 1'b0;
      loss_count     <= 8'd0;
      divide_start   <= 1'b0;
      numerator      <= 18'sd0;
      denominator    <= 13'd1;
    end else begin
      divide_start <= 1'b0;
      timer        <= timer + 12'd1;
      if (window_start)
        snapshot <= edges;

      if (!start) begin
        state      <= IDLE;
        timer      <= 12'd0;
        calibrated <= 1'b0;
        resume     <= 1'b0;
      // A held code that 1 % of drift would push out of CODE_LOW to CODE_HIGH
      // moves to the next band at standby entry.
      end else if (standby && state != STANDBY && state != RECENTRE && state != IDLE) begin
        state <= STANDBY;
        timer <= 12'd0;
        if (state == TRACK) begin
          code   <= integral_code;
          resume <= 1'b1;
          if ((integral_code > 6'(CENTRE_HIGH) && band != 4'd15) ||
              (integral_code < 6'(CENTRE_LOW) && band != 4'd0)) begin
            state        <= RECENTRE;
            numerator    <= 18'(band_gap) <<< 7;
            denominator  <= 13'(slope);
            divide_start <= 1'b1;
          end
        end
      end else begin
        case (state)
          // start-up waits
          IDLE: begin
            state      <= BIAS;
            timer      <= 12'd0;
            loss_count <= 8'd0;
            code       <= 6'(CODE_MID);
          end

          BIAS:
            if (timer == 12'(WAIT_BIAS - 1)) begin
              state <= LDO;
              timer <= 12'd0;
              code  <= 6'(CODE_MID);
            end

          // A ratio the divider cannot take parks at once.
          LDO:
            if (timer >= {ldo_wait, 4'd0} - 12'd1 || ldo_wait == 8'd0) begin
              if (ratio_low) begin
                band <= 4'd0;
                fail(6'(CODE_LOW));
              end else if (ratio_high) begin
                band <= 4'd15;
                fail(6'(CODE_HIGH));
              end else
                begin_search();
            end

          // binary band search at mid-code
          BAND_SEARCH:
            if (window_end) begin
              timer <= 12'd0;
              if (bit_index != 2'd0) begin
                band      <= band_after | (4'b0001 << (bit_index - 2'd1));
                bit_index <= bit_index - 2'd1;
              end else begin
                state      <= NEIGHBOUR;
                band       <= neighbour;
                pair_band  <= band;
                pair_count <= measured;
              end
            end

          NEIGHBOUR:
            if (window_end) begin
              band_gap <= 8'(gap);
              if (distance(measured) >= distance(pair_count))
                band <= pair_band;
              begin_dac();
            end

          // counting DAC search
          DAC_FIRST:
            if (window_end) begin
              c_first <= measured;
              state   <= DAC_SECOND;
              timer   <= 12'd0;
              code    <= 6'(CODE_SECOND);
            end

          DAC_SECOND:
            if (window_end) begin
              c_second <= measured;
              state    <= INTERPOLATE;
              timer    <= 12'd0;
              if (measured > c_first) begin
                numerator    <= 18'(error_held) <<< 8;
                denominator  <= 13'(measured - c_first);
                divide_start <= 1'b1;
              end
            end

          INTERPOLATE:
            if (slope <= 13'sd0)
              fail(6'(CODE_MID));
            else if (divide_done)
              check_code();

          // The divider is held while VREG settles at the new code, because
          // a jump of up to 44 codes from the last count at code 48 would
          // otherwise leave the restarted divider several ring periods off.
          RESTART:
            if (timer == 12'(CODE_SETTLE - 1)) begin
              state  <= TRACK;
              timer  <= 12'd0;
              resume <= 1'b0;
            end

          // A loss of lock clears the calibration, so a standby entered
          // during the search that follows wakes through a full search.
          TRACK:
            if (loss) begin
              loss_count <= (loss_count == 8'hFF) ? loss_count : loss_count + 8'd1;
              calibrated <= 1'b0;
              begin_search();
            end

          PARK: ;

          // standby and wake
          RECENTRE:
            if (divide_done) begin
              state <= STANDBY;
              timer <= 12'd0;
              if (code_next >= $signed(13'(CENTRE_LOW)) && code_next <= $signed(13'(CENTRE_HIGH))) begin
                band <= upward ? band + 4'd1 : band - 4'd1;
                code <= 6'(code_next);
              end
            end

          STANDBY:
            if (!standby) begin
              if (calibrated)
                state <= WAKE_LDO;
              else
                state <= LDO;
              timer <= 12'd0;
            end

          WAKE_LDO:
            if (timer >= {wake_wait, 4'd0} - 12'd1 || wake_wait == 8'd0) begin
              state <= WAKE_COUNT;
              timer <= 12'd0;
              steps <= 2'd0;
            end

          WAKE_COUNT:
            if (window_end) begin
              state        <= WAKE_CORRECT;
              timer        <= 12'd0;
              numerator    <= 18'(error_held) <<< 8;
              denominator  <= 13'(slope);
              divide_start <= 1'b1;
            end

          WAKE_CORRECT:
            if (divide_done)
              check_code();

          default: begin
            state <= IDLE;
            timer <= 12'd0;
          end
        endcase
      end

      if (ratio_write)
        retrain <= 1'b1;
      else if (acquire)
        retrain <= 1'b0;

      // test overrides win over every step
      if (force_band)
        band <= forced_band;
      if (force_code)
        code <= forced_code;
    end
  end

  // ---------------------------------------------------------------- step helpers
  task automatic begin_search();
    state     <= BAND_SEARCH;
    timer     <= 12'd0;
    band      <= 4'b1000;
    bit_index <= 2'd3;
    code      <= 6'(CODE_MID);
    steps     <= 2'd0;
    resume    <= 1'b0;
  endtask

  task automatic begin_dac();
    state <= DAC_FIRST;
    timer <= 12'd0;
    code  <= 6'(CODE_FIRST);
  endtask

  // A code outside CODE_LOW to CODE_HIGH steps the band towards it and
  // repeats the DAC search, up to BAND_STEPS times.
  task automatic check_code();
    if (code_next > $signed(13'(CODE_HIGH)))
      step_band(1'b1);
    else if (code_next < $signed(13'(CODE_LOW)))
      step_band(1'b0);
    else begin
      state      <= RESTART;
      timer      <= 12'd0;
      code       <= 6'(code_next);
      trim       <= (state == INTERPOLATE) ? $signed({remainder, 3'd0}) : -$signed({remainder, 3'd0});
      calibrated <= 1'b1;
    end
  endtask

  task automatic step_band(input logic faster);
    if (steps == 2'(BAND_STEPS) || (faster && band == 4'd15) || (!faster && band == 4'd0))
      fail(faster ? 6'(CODE_HIGH) : 6'(CODE_LOW));
    else begin
      steps <= steps + 2'd1;
      band  <= faster ? band + 4'd1 : band - 4'd1;
      begin_dac();
    end
  endtask

  // A target out of reach parks the ring at the nearest band and code.
  task automatic fail(input logic [5:0] park_code);
    state <= PARK;
    timer <= 12'd0;
    code  <= park_code;
  endtask

endmodule

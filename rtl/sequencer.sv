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
  localparam int BAND_WINDOW   = 64;
  localparam int DAC_SETTLE    = 32;
  localparam int DAC_WINDOW    = 256;
  localparam int FINAL_WINDOW  = 512;
  localparam int WAKE_SETTLE   = 32;
  localparam int WAKE_WINDOW   = 256;
  localparam int BAND_STEPS    = 2;
  localparam int CODE_LOW      = 4;
  localparam int CODE_HIGH     = 59;
  localparam int CODE_MID      = 32;
  localparam int CODE_FIRST    = 16;
  localparam int CODE_SECOND   = 48;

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
    DAC_FINAL    = 5'd8,
    CORRECT      = 5'd9,
    RESTART      = 5'd10,
    TRACK        = 5'd11,
    PARK         = 5'd12,
    STANDBY      = 5'd13,
    WAKE_LDO     = 5'd14,
    WAKE_COUNT   = 5'd15,
    WAKE_CORRECT = 5'd16
  } step_t;

  step_t              state;
  logic [11:0]        timer;
  logic [11:0]        snapshot, measured;
  logic [11:0]        settle, window;
  logic               window_start, window_end;
  logic [1:0]         bit_index;
  logic               any_kept, keep;
  logic [11:0]        count_kept, count_rejected, count_low, count_high, pair_count;
  logic [3:0]         band_after, pair_band, neighbour, pair_band_kept;
  logic [11:0]        pair_count_kept;
  logic [1:0]         steps;
  logic               calibrated;
  logic               resume, retrain;
  logic signed [12:0] slope;

  assign step    = state;
  assign running = state != IDLE;
  assign track   = state == TRACK;
  assign parked  = state == PARK;
  assign resting = state == STANDBY;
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
      STANDBY:              enables = 5'b00101;
      // Every search counts against the whole ratio N.F, fraction included.
      BAND_SEARCH, NEIGHBOUR, DAC_FIRST, DAC_SECOND, INTERPOLATE, DAC_FINAL, CORRECT,
      WAKE_COUNT, WAKE_CORRECT: begin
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
  always_comb begin
    case (state)
      BAND_SEARCH, NEIGHBOUR: begin settle = 12'(BAND_SETTLE); window = 12'(BAND_WINDOW);  end
      DAC_FINAL:              begin settle = 12'(DAC_SETTLE);  window = 12'(FINAL_WINDOW); end
      WAKE_COUNT:             begin settle = 12'(WAKE_SETTLE); window = 12'(WAKE_WINDOW);  end
      default:                begin settle = 12'(DAC_SETTLE);  window = 12'(DAC_WINDOW);   end
    endcase
  end

  assign window_start = timer == settle;
  assign window_end   = timer == settle + window;
  assign measured     = edges - snapshot;

  // ---------------------------------------------------------------- band search
  // The binary search leaves band B slow and band B + 1 fast. The extra window
  // measures B + 1 (B - 1 at the top band) against the count kept for B; when
  // no band was slow, it measures band 0 against band 1.
  assign keep       = measured < 12'(BAND_WINDOW);
  assign band_after = keep ? band : band & ~(4'b0001 << bit_index);
  assign count_low  = keep ? measured : count_kept;
  assign count_high = keep ? count_rejected : measured;

  always_comb begin
    if (!(any_kept || keep)) begin
      neighbour  = 4'd0;
      pair_band  = 4'd1;
      pair_count = count_high;
    end else begin
      neighbour  = (band_after == 4'd15) ? 4'd14 : band_after + 4'd1;
      pair_band  = band_after;
      pair_count = count_low;
    end
  end

  function automatic logic [11:0] distance(input logic [11:0] count);
    return (count > 12'(BAND_WINDOW)) ? count - 12'(BAND_WINDOW) : 12'(BAND_WINDOW) - count;
  endfunction

  // ---------------------------------------------------------------- code arithmetic
  logic               divide_start, divide_done;
  logic signed [17:0] numerator;
  logic        [12:0] denominator;
  logic signed [11:0] quotient;
  logic signed [12:0] code_next;
  logic signed [12:0] reference;
  logic [11:0]        c_first, c_second;

  assign slope = $signed({1'b0, c_second}) - $signed({1'b0, c_first});

  assign reference = (state == DAC_FINAL) ? 13'sd512 : 13'sd256;

  // The numerator is loaded from the window that has just ended.
  logic signed [12:0] error_count;
  always_comb begin
    case (state)
      DAC_SECOND: error_count = 13'sd256 - $signed({1'b0, c_first});
      default:    error_count = $signed({1'b0, measured}) - reference;
    endcase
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

  assign code_next = (state == INTERPOLATE) ? 13'(CODE_FIRST) + 13'(quotient)
                                            : $signed({7'd0, code}) - 13'(quotient);

  // ---------------------------------------------------------------- sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= 12'd0;
      snapshot       <= 12'd0;
      band           <= 4'd8;
      code           <= 6'd0;
      bit_index      <= 2'd3;
      any_kept       <= 1'b0;
      count_kept     <= 12'd0;
      count_rejected <= 12'd0;
      pair_band_kept  <= 4'd0;
      pair_count_kept <= 12'd0;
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
      end else if (standby && state != STANDBY && state != IDLE) begin
        state <= STANDBY;
        timer <= 12'd0;
        if (state == TRACK) begin
          code   <= integral_code;
          resume <= 1'b1;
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
              if (keep) begin
                any_kept   <= 1'b1;
                count_kept <= measured;
              end else begin
                count_rejected <= measured;
              end
              if (bit_index != 2'd0) begin
                band      <= band_after | (4'b0001 << (bit_index - 2'd1));
                bit_index <= bit_index - 2'd1;
              end else begin
                state          <= NEIGHBOUR;
                band           <= neighbour;
                pair_band_kept  <= pair_band;
                pair_count_kept <= pair_count;
              end
            end

          NEIGHBOUR:
            if (window_end) begin
              if (distance(measured) >= distance(pair_count_kept))
                band <= pair_band_kept;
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
                numerator    <= 18'(error_count) <<< 5;
                denominator  <= 13'(measured - c_first);
                divide_start <= 1'b1;
              end
            end

          INTERPOLATE:
            if (slope <= 13'sd0)
              fail(6'(CODE_MID));
            else if (divide_done)
              check_code(DAC_FINAL);

          DAC_FINAL:
            if (window_end) begin
              state        <= CORRECT;
              timer        <= 12'd0;
              numerator    <= 18'(error_count) <<< 5;
              denominator  <= 13'(slope) << 1;
              divide_start <= 1'b1;
            end

          CORRECT:
            if (divide_done) begin
              calibrated <= 1'b1;
              check_code(RESTART);
            end

          // hand-over and lock
          RESTART: begin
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
          STANDBY:
            if (!standby) begin
              if (calibrated)
                state <= WAKE_LDO;
              else
                state <= LDO;
              timer <= 12'd0;
            end

          WAKE_LDO:
            if (timer >= {ldo_wait, 4'd0} - 12'd1 || ldo_wait == 8'd0) begin
              state <= WAKE_COUNT;
              timer <= 12'd0;
              steps <= 2'd0;
            end

          WAKE_COUNT:
            if (window_end) begin
              state        <= WAKE_CORRECT;
              timer        <= 12'd0;
              numerator    <= 18'(error_count) <<< 5;
              denominator  <= 13'(slope);
              divide_start <= 1'b1;
            end

          WAKE_CORRECT:
            if (divide_done)
              check_code(RESTART);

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
    any_kept  <= 1'b0;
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
  task automatic check_code(input step_t next);
    if (code_next > $signed(13'(CODE_HIGH)))
      step_band(1'b1);
    else if (code_next < $signed(13'(CODE_LOW)))
      step_band(1'b0);
    else begin
      state <= next;
      timer <= 12'd0;
      code  <= 6'(code_next);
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

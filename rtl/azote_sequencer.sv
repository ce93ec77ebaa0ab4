// ----------------------------------------------------------------------------
// azote_sequencer.sv  start, calibration, lock and trim sequencer
// ----------------------------------------------------------------------------
module azote_sequencer
  import azote_pkg::*;
(
  input  logic                   clk_ref4,
  input  logic                   rst_n,

  // control
  input  logic                   enable,
  input  logic                   start,
  input  logic                   auto_relock,
  input  logic                   band_override,
  input  logic [4:0]             band_value,
  input  logic                   pump_override,
  input  logic [3:0]             pump_value,
  input  logic                   trim_override,
  input  logic [TRIM_WIDTH-1:0]  trimi_value,
  input  logic [TRIM_WIDTH-1:0]  trimq_value,

  // fb domain
  input  logic [COUNT_WIDTH-1:0] count_gray,
  input  logic                   ref_lost,
  output logic                   heartbeat,
  output logic                   lost_ack,

  // analog inputs
  input  logic                   high,
  input  logic                   low,
  input  logic                   duty_i,
  input  logic                   duty_q,

  // analog controls
  output logic                   pfd_reset,
  output logic                   bias_en,
  output logic                   vco_en,
  output logic                   vtune_force,
  output logic [2:0]             sel,
  output logic [4:0]             band,
  output logic [3:0]             icp,
  output logic [TRIM_WIDTH-1:0]  trimi,
  output logic [TRIM_WIDTH-1:0]  trimq,
  output logic                   chop,
  output logic                   duty_clk,

  // status
  output state_t                 state,
  output logic                   locked,
  output logic                   cal_done,
  output logic                   cal_fail,
  output logic                   loss_event,
  output logic                   lost_event,
  output logic [COUNT_WIDTH-1:0] last_count
);

  localparam int ERROR_WIDTH = COUNT_WIDTH + 2;
  localparam int DIVIDE_WIDTH = COUNT_WIDTH + 2;
  localparam logic [4:0] BAND_FIRST = 5'b10000;
  localparam logic [4:0] BAND_LAST  = 5'b11111;
  localparam logic [TRIM_WIDTH-1:0] TRIM_MIDDLE = {1'b1, {(TRIM_WIDTH - 1){1'b0}}};

  typedef logic signed [ERROR_WIDTH-1:0] error_t;

  // --------------------------------------------------------------------------
  // Input synchronizers
  // --------------------------------------------------------------------------
  logic high_sync;
  logic low_sync;
  logic duty_i_sync;
  logic duty_q_sync;
  logic lost_sync;
  logic lost_seen;

  sync2 #(.WIDTH(5)) u_sync (
    .clk   (clk_ref4),
    .rst_n (rst_n),
    .in    ({high, low, duty_i, duty_q, ref_lost}),
    .out   ({high_sync, low_sync, duty_i_sync, duty_q_sync, lost_sync})
  );

  // --------------------------------------------------------------------------
  // fb counting
  // --------------------------------------------------------------------------
  logic                   measure_start;
  logic [TIMER_WIDTH-1:0] measure_settle;
  logic [TIMER_WIDTH-1:0] measure_length;
  logic                   measure_done;
  logic [COUNT_WIDTH-1:0] measure_count;
  error_t                 error;
  error_t                 error_size;

  fb_window u_window (
    .clk_ref4   (clk_ref4),
    .rst_n      (rst_n),
    .count_gray (count_gray),
    .start      (measure_start),
    .settle     (measure_settle),
    .length     (measure_length),
    .done       (measure_done),
    .count      (measure_count)
  );

  // fb runs at the reference rate when on target, so a window of L cycles
  // expects 4 L counts
  assign error      = error_t'(measure_count) - (error_t'(measure_length) <<< 2);
  assign error_size = error < 0 ? -error : error;

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  logic [2:0]              step;
  logic [2:0]              bit_index;
  logic [TIMER_WIDTH-1:0]  wait_timer;
  logic [4:0]              band_previous;
  error_t                  error_previous;
  logic                    range_high;
  logic [COUNT_WIDTH-1:0]  count_low;
  logic [DIVIDE_WIDTH-1:0] remainder;
  logic [DIVIDE_WIDTH-1:0] divisor;
  logic [5:0]              quotient;
  logic [2:0]              good_windows;
  logic [6:0]              windows_run;
  logic                    trim_done;
  logic [TRIM_WIDTH-1:0]   code_i;
  logic [TRIM_WIDTH-1:0]   code_q;
  logic [TRIM_WIDTH-1:0]   first_i;
  logic [TRIM_WIDTH-1:0]   first_q;

  always_ff @(posedge clk_ref4 or negedge rst_n) begin : control
    logic                  enter_start;
    logic                  enter_search;
    logic                  enter_range;
    logic                  enter_gain;
    logic                  enter_lock;
    logic                  enter_trim;
    logic                  enter_watch;
    logic                  enter_loss;
    logic [4:0]            band_next;
    logic [TRIM_WIDTH-1:0] next_i;
    logic [TRIM_WIDTH-1:0] next_q;
    logic [TRIM_WIDTH:0]   sum_i;
    logic [TRIM_WIDTH:0]   sum_q;

    if (!rst_n) begin
      enter_start  = 1'b0;
      enter_search = 1'b0;
      enter_range  = 1'b0;
      enter_gain   = 1'b0;
      enter_lock   = 1'b0;
      enter_trim   = 1'b0;
      enter_watch  = 1'b0;
      enter_loss   = 1'b0;
      band_next    = '0;
      next_i       = '0;
      next_q       = '0;
      sum_i        = '0;
      sum_q        = '0;

      state          <= ST_RESET;
      step           <= '0;
      bit_index      <= '0;
      wait_timer     <= '0;
      band_previous  <= '0;
      error_previous <= '0;
      range_high     <= 1'b0;
      count_low      <= '0;
      remainder      <= '0;
      divisor        <= '0;
      quotient       <= '0;
      good_windows   <= '0;
      windows_run    <= '0;
      trim_done      <= 1'b0;
      code_i         <= TRIM_MIDDLE;
      code_q         <= TRIM_MIDDLE;
      first_i        <= TRIM_MIDDLE;
      first_q        <= TRIM_MIDDLE;
      measure_start  <= 1'b0;
      measure_settle <= '0;
      measure_length <= '0;
      heartbeat      <= 1'b0;
      lost_ack       <= 1'b0;
      lost_seen      <= 1'b0;
      pfd_reset      <= 1'b1;
      bias_en        <= 1'b0;
      vco_en         <= 1'b0;
      vtune_force    <= 1'b0;
      sel            <= SEL_600MV;
      band           <= BAND_FIRST;
      icp            <= 4'd8;
      trimi          <= '0;
      trimq          <= '0;
      chop           <= 1'b0;
      duty_clk       <= 1'b0;
      locked         <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      loss_event     <= 1'b0;
      lost_event     <= 1'b0;
      last_count     <= '0;
    end else begin
      enter_start  = 1'b0;
      enter_search = 1'b0;
      enter_range  = 1'b0;
      enter_gain   = 1'b0;
      enter_lock   = 1'b0;
      enter_trim   = 1'b0;
      enter_watch  = 1'b0;
      enter_loss   = 1'b0;
      band_next    = band;
      next_i       = code_i;
      next_q       = code_q;
      sum_i        = '0;
      sum_q        = '0;

      measure_start <= 1'b0;
      duty_clk      <= 1'b0;
      loss_event    <= 1'b0;
      lost_event    <= 1'b0;
      heartbeat     <= !heartbeat;
      lost_ack      <= lost_sync;
      lost_seen     <= lost_sync;

      if (measure_done)
        last_count <= measure_count;

      case (state)

        // ------------------------------------------------------------------
        // Bias settling
        // ------------------------------------------------------------------
        ST_START:
          if (wait_timer == '0) begin
            vco_en       <= 1'b1;
            enter_search = 1'b1;
          end else begin
            wait_timer <= wait_timer - 1'b1;
          end

        // ------------------------------------------------------------------
        // Band search at 0.6 V
        // ------------------------------------------------------------------
        ST_SEARCH:
          if (measure_done) begin
            case (step)
              // binary search, one bit a trial
              3'd0: begin
                if (error > 0)
                  band_next[bit_index] = 1'b0;
                if (bit_index != '0) begin
                  band_next[bit_index - 1'b1] = 1'b1;
                  bit_index      <= bit_index - 1'b1;
                  measure_start  <= 1'b1;
                  measure_settle <= TIMER_WIDTH'(BAND_SETTLE);
                  measure_length <= TIMER_WIDTH'(SEARCH_WINDOW);
                end else begin
                  step           <= 3'd1;
                  measure_start  <= 1'b1;
                  measure_settle <= TIMER_WIDTH'(BAND_SETTLE);
                  measure_length <= TIMER_WIDTH'(FINE_WINDOW);
                end
                band <= band_next;
              end

              // fine count on the result, then on neighbours until the
              // error changes sign
              default: begin
                if (step != 3'd1 && (error == 0 || (error < 0) != (error_previous < 0))) begin
                  if (error_size > (error_previous < 0 ? -error_previous : error_previous))
                    band <= band_previous;
                  enter_gain = 1'b1;
                end else if (error == 0) begin
                  enter_gain = 1'b1;
                end else if (error < 0 && band == BAND_LAST) begin
                  enter_range = 1'b1;
                end else if (error > 0 && band == '0) begin
                  enter_range = 1'b1;
                end else begin
                  band           <= error < 0 ? band + 1'b1 : band - 1'b1;
                  step           <= 3'd2;
                  measure_start  <= 1'b1;
                  measure_settle <= TIMER_WIDTH'(BAND_SETTLE);
                  measure_length <= TIMER_WIDTH'(FINE_WINDOW);
                end
                band_previous  <= band;
                error_previous <= error;
              end
            endcase
          end

        // ------------------------------------------------------------------
        // Range check at the end of the control window
        // ------------------------------------------------------------------
        ST_RANGE:
          if (measure_done) begin
            if (range_high ? error < 0 : error > 0) begin
              cal_fail <= 1'b1;
              sel      <= SEL_600MV;
              state    <= ST_FAIL;
            end else begin
              enter_gain = 1'b1;
            end
          end

        // ------------------------------------------------------------------
        // Gain calibration
        // ------------------------------------------------------------------
        ST_GAIN:
          case (step)
            3'd0:
              if (measure_done) begin
                count_low      <= measure_count;
                sel            <= SEL_750MV;
                step           <= 3'd1;
                measure_start  <= 1'b1;
                measure_settle <= TIMER_WIDTH'(FORCE_SETTLE);
                measure_length <= TIMER_WIDTH'(GAIN_WINDOW);
              end

            3'd1:
              if (measure_done) begin
                if (measure_count > count_low) begin
                  remainder <= DIVIDE_WIDTH'(2 * GAIN_K) + DIVIDE_WIDTH'(measure_count - count_low);
                  divisor   <= DIVIDE_WIDTH'(measure_count - count_low) << 1;
                  quotient  <= '0;
                  step      <= 3'd2;
                end else begin
                  // no gain measured: take the largest pump current
                  icp        <= 4'd15;
                  sel        <= SEL_600MV;
                  wait_timer <= TIMER_WIDTH'(FORCE_SETTLE);
                  step       <= 3'd3;
                end
              end

            // code = round(GAIN_K / delta) - 16, by repeated subtraction
            3'd2:
              if (remainder >= divisor && quotient != 6'd32) begin
                remainder <= remainder - divisor;
                quotient  <= quotient + 1'b1;
              end else begin
                if (quotient < 6'd16)
                  icp <= 4'd0;
                else if (quotient > 6'd31)
                  icp <= 4'd15;
                else
                  icp <= 4'(quotient - 6'd16);
                sel        <= SEL_600MV;
                wait_timer <= TIMER_WIDTH'(FORCE_SETTLE);
                step       <= 3'd3;
              end

            default:
              if (wait_timer == '0) begin
                cal_done    <= 1'b1;
                pfd_reset   <= 1'b0;
                vtune_force <= 1'b0;
                wait_timer  <= TIMER_WIDTH'(ACQUIRE_SETTLE);
                state       <= ST_ACQUIRE;
              end else begin
                wait_timer <= wait_timer - 1'b1;
              end
          endcase

        // ------------------------------------------------------------------
        // Acquire and lock
        // ------------------------------------------------------------------
        ST_ACQUIRE:
          if (wait_timer == '0)
            enter_lock = 1'b1;
          else
            wait_timer <= wait_timer - 1'b1;

        ST_LOCK:
          if (measure_done) begin
            windows_run <= windows_run + 1'b1;
            if (error_size <= error_t'(LOCK_TOLERANCE)) begin
              good_windows <= good_windows + 1'b1;
              if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                locked <= 1'b1;
                if (trim_done || trim_override)
                  enter_watch = 1'b1;
                else
                  enter_trim = 1'b1;
              end else begin
                measure_start <= 1'b1;
              end
            end else begin
              good_windows <= '0;
              if (windows_run == 7'(LOCK_TIMEOUT - 1))
                enter_loss = 1'b1;
              else
                measure_start <= 1'b1;
            end
          end

        // ------------------------------------------------------------------
        // Duty trim, both buffers at once
        // ------------------------------------------------------------------
        ST_TRIM:
          if (wait_timer != '0) begin
            wait_timer <= wait_timer - 1'b1;
          end else if (step == 3'd0) begin
            duty_clk   <= 1'b1;
            wait_timer <= TIMER_WIDTH'(4);
            step       <= 3'd1;
          end else begin
            // dout high means the duty is above the threshold
            if (duty_i_sync)
              next_i[bit_index] = 1'b0;
            if (duty_q_sync)
              next_q[bit_index] = 1'b0;

            step       <= 3'd0;
            wait_timer <= TIMER_WIDTH'(DUTY_SETTLE);
            if (bit_index != '0) begin
              next_i[bit_index - 1'b1] = 1'b1;
              next_q[bit_index - 1'b1] = 1'b1;
              bit_index <= bit_index - 1'b1;
              code_i    <= next_i;
              code_q    <= next_q;
            end else if (!chop) begin
              first_i   <= next_i;
              first_q   <= next_q;
              next_i    = TRIM_MIDDLE;
              next_q    = TRIM_MIDDLE;
              code_i    <= next_i;
              code_q    <= next_q;
              chop      <= 1'b1;
              bit_index <= 3'(TRIM_WIDTH - 1);
            end else begin
              // mean of both chopper states, rounded up
              sum_i     = first_i + next_i + 1'b1;
              sum_q     = first_q + next_q + 1'b1;
              next_i    = TRIM_WIDTH'(sum_i >> 1);
              next_q    = TRIM_WIDTH'(sum_q >> 1);
              code_i    <= next_i;
              code_q    <= next_q;
              chop      <= 1'b0;
              trim_done <= 1'b1;
              enter_watch = 1'b1;
            end
            trimi <= next_i ^ TRIM_MIDDLE;
            trimq <= next_q ^ TRIM_MIDDLE;
          end

        // ------------------------------------------------------------------
        // Watch
        // ------------------------------------------------------------------
        ST_WATCH:
          if (high_sync || low_sync) begin
            enter_loss = 1'b1;
          end else if (measure_done) begin
            if (error_size >= error_t'(LOSS_TOLERANCE))
              enter_loss = 1'b1;
            else
              measure_start <= 1'b1;
          end

        default: ;
      endcase

      // ----------------------------------------------------------------------
      // Lost reference
      // ----------------------------------------------------------------------
      // Counts that straddle a stopped clk_ref4 are wrong, so a calibration
      // in progress starts again.
      if (lost_sync && !lost_seen) begin
        lost_event <= 1'b1;
        case (state)
          ST_SEARCH, ST_RANGE, ST_GAIN:               enter_search = 1'b1;
          ST_ACQUIRE, ST_LOCK, ST_TRIM, ST_WATCH:     enter_loss   = 1'b1;
          default: ;
        endcase
      end

      if (start)
        enter_start = 1'b1;

      // ----------------------------------------------------------------------
      // State entry
      // ----------------------------------------------------------------------
      if (enter_start) begin
        state       <= ST_START;
        bias_en     <= 1'b1;
        vco_en      <= 1'b0;
        pfd_reset   <= 1'b1;
        vtune_force <= 1'b0;
        sel         <= SEL_600MV;
        band        <= BAND_FIRST;
        icp         <= 4'd8;
        trimi       <= '0;
        trimq       <= '0;
        chop        <= 1'b0;
        locked      <= 1'b0;
        cal_done    <= 1'b0;
        cal_fail    <= 1'b0;
        trim_done   <= 1'b0;
        wait_timer  <= TIMER_WIDTH'(BIAS_SETTLE);
        enter_loss   = 1'b0;
        enter_search = 1'b0;
        enter_gain   = 1'b0;
        enter_lock   = 1'b0;
        enter_trim   = 1'b0;
        enter_watch  = 1'b0;
      end

      if (enter_loss) begin
        loss_event <= 1'b1;
        locked     <= 1'b0;
        if (auto_relock)
          enter_search = 1'b1;
        else
          enter_lock = 1'b1;
      end

      if (enter_search) begin
        state          <= ST_SEARCH;
        step           <= 3'd0;
        bit_index      <= 3'd4;
        pfd_reset      <= 1'b1;
        vtune_force    <= 1'b1;
        sel            <= SEL_600MV;
        band           <= BAND_FIRST;
        chop           <= 1'b0;
        locked         <= 1'b0;
        cal_done       <= 1'b0;
        cal_fail       <= 1'b0;
        trim_done      <= 1'b0;
        measure_start  <= 1'b1;
        measure_settle <= TIMER_WIDTH'(FORCE_SETTLE);
        measure_length <= TIMER_WIDTH'(SEARCH_WINDOW);
        if (band_override) begin
          band       <= band_value;
          enter_gain = 1'b1;
        end
      end

      if (enter_range) begin
        state          <= ST_RANGE;
        range_high     <= band == BAND_LAST;
        sel            <= band == BAND_LAST ? SEL_900MV : SEL_300MV;
        measure_start  <= 1'b1;
        measure_settle <= TIMER_WIDTH'(FORCE_SETTLE);
        measure_length <= TIMER_WIDTH'(FINE_WINDOW);
      end

      if (enter_gain) begin
        state <= ST_GAIN;
        if (pump_override) begin
          icp        <= pump_value;
          sel        <= SEL_600MV;
          wait_timer <= TIMER_WIDTH'(FORCE_SETTLE);
          step       <= 3'd3;
        end else begin
          sel            <= SEL_450MV;
          step           <= 3'd0;
          measure_start  <= 1'b1;
          measure_settle <= TIMER_WIDTH'(FORCE_SETTLE);
          measure_length <= TIMER_WIDTH'(GAIN_WINDOW);
        end
      end

      if (enter_lock) begin
        state          <= ST_LOCK;
        good_windows   <= '0;
        windows_run    <= '0;
        measure_start  <= 1'b1;
        measure_settle <= '0;
        measure_length <= TIMER_WIDTH'(LOCK_WINDOW);
      end

      if (enter_trim) begin
        state      <= ST_TRIM;
        step       <= 3'd0;
        bit_index  <= 3'(TRIM_WIDTH - 1);
        code_i     <= TRIM_MIDDLE;
        code_q     <= TRIM_MIDDLE;
        trimi      <= '0;
        trimq      <= '0;
        chop       <= 1'b0;
        wait_timer <= TIMER_WIDTH'(DUTY_SETTLE);
      end

      if (enter_watch) begin
        state          <= ST_WATCH;
        measure_start  <= 1'b1;
        measure_settle <= '0;
        measure_length <= TIMER_WIDTH'(LOCK_WINDOW);
      end

      // ----------------------------------------------------------------------
      // Overrides and enable
      // ----------------------------------------------------------------------
      if (band_override)
        band <= band_value;
      if (pump_override)
        icp <= pump_value;
      if (trim_override) begin
        trimi <= trimi_value;
        trimq <= trimq_value;
      end

      if (!enable) begin
        state       <= ST_RESET;
        pfd_reset   <= 1'b1;
        bias_en     <= 1'b0;
        vco_en      <= 1'b0;
        vtune_force <= 1'b0;
        sel         <= SEL_600MV;
        chop        <= 1'b0;
        duty_clk    <= 1'b0;
        locked      <= 1'b0;
        cal_done    <= 1'b0;
        cal_fail    <= 1'b0;
      end
    end
  end

endmodule

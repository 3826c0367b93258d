// Start-up sequencer with the band sweep, the table relock and the recovery from a lost lock.
module lunaquad_sequencer #(
  parameter int BIAS_WAIT_CYCLES = 100,
  parameter int CMFB_CYCLES      = 50,
  parameter int PRESET_CYCLES    = 20,
  parameter int RELOCK_CYCLES    = 300
) (
  input  logic            clk,
  input  logic            rst_n,

  // controls
  input  logic [2:0]      rate,
  input  logic            start,
  input  logic            power_down,
  input  logic            band_override,
  input  logic [2:0]      band_value,
  input  logic            icp_override,
  input  logic [3:0]      icp_value,

  // table
  input  logic [4:0]      table_valid,
  input  logic [4:0][2:0] table_band,
  input  logic [4:0][3:0] table_icp,
  output logic            table_write,
  output logic [2:0]      table_write_rate,
  output logic            table_write_valid,
  output logic [2:0]      table_write_band,
  output logic [3:0]      table_write_icp,
  output logic            table_clear,
  output logic [2:0]      table_clear_rate,

  // frequency counters, taken in turn by even and odd bands
  output logic [1:0]      count_start,
  input  logic [1:0]      count_busy,
  input  logic [1:0]      count_closing,
  input  logic [1:0]      count_done,
  input  logic [1:0]      count_ok,
  input  logic [1:0][7:0] count_value,

  // lock detector
  output logic            lock_run,
  input  logic            locked,
  input  logic            loss,

  // analog controls
  output logic [2:0]      band,
  output logic [3:0]      icp,
  output logic [2:0]      mod,
  output logic [1:0]      preset,
  output logic            cmfb_force,
  output logic            pd,

  // status
  output logic            busy,
  output logic            cal_fail,
  output logic [3:0]      state_code
);
  typedef enum logic [3:0] {
    OFF     = 4'd0,
    MANUAL  = 4'd1,
    BIAS    = 4'd2,
    CMFB    = 4'd3,
    SETTLE  = 4'd4,
    COUNT   = 4'd5,
    CHOOSE  = 4'd6,
    LOAD    = 4'd7,
    ACQUIRE = 4'd8,
    LOCKED  = 4'd9,
    FAIL    = 4'd10
  } state_t;

  localparam logic [1:0] CLOSED = 2'd0;
  localparam logic [1:0] MID    = 2'd1;
  localparam logic [1:0] LOW    = 2'd2;
  localparam logic [1:0] HIGH   = 2'd3;

  localparam logic [2:0] SWEEP_MOD = 3'd4;   // N = 32, one count is 50 MHz of ring frequency

  localparam int BIAS_WIDTH   = $clog2(BIAS_WAIT_CYCLES + 1);
  localparam int TIMER_WIDTH  = $clog2(CMFB_CYCLES + PRESET_CYCLES + 1);
  localparam int RELOCK_WIDTH = $clog2(RELOCK_CYCLES + 1);

  state_t                  state;
  state_t                  next_state;
  logic [BIAS_WIDTH-1:0]   bias_count;
  logic                    bias_ready;
  logic [TIMER_WIDTH-1:0]  timer;
  logic [RELOCK_WIDTH-1:0] relock;
  logic [2:0]              active_rate;
  logic [4:0]              fail;
  logic                    retried;      // a sweep ran after a time-out or loss, and nothing has locked since

  logic                    sweep_high;
  logic [2:0]              sweep_band;
  logic                    sweep_end;    // every window of the pass has closed
  logic                    counting;
  logic                    counter;      // counter of sweep_band
  logic [1:0][3:0]         counted;      // pass and band of each counter's last window
  logic                    read;
  logic [3:0]              read_tag;
  logic [7:0]              read_value;
  logic                    read_ok;
  logic [7:0][7:0]         count_low;
  logic [7:0][7:0]         count_high;
  logic [7:0]              low_ok;
  logic [7:0]              high_ok;

  logic [2:0]              choose_rate;  // rate being written once every band is weighed
  logic [3:0]              choose_band;  // 8 once every band is weighed
  logic [4:0]              best_found;
  logic [4:0][2:0]         best_band;
  logic [4:0][7:0]         best_margin;
  logic [4:0][7:0]         best_span;

  logic                    override_any;
  logic                    rate_change;
  state_t                  dispatch_state;
  logic [7:0]              low;
  logic [7:0]              high;
  logic [4:0][7:0]         margin;
  logic [4:0]              brackets;
  logic [7:0]              trim_span;
  logic [3:0]              trim_code;
  logic                    trim_in_range;

  assign override_any = band_override || icp_override;
  assign rate_change  = (state == LOAD || state == ACQUIRE || state == LOCKED || state == FAIL)
                        && rate != active_rate;

  // BIAS WAIT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                   bias_count <= '0;
    else if (power_down)          bias_count <= '0;
    else if (!bias_ready)         bias_count <= bias_count + 1'b1;

  assign bias_ready = bias_count == BIAS_WIDTH'(unsigned'(BIAS_WAIT_CYCLES));

  // NEXT STEP FOR THE REQUESTED RATE
  always_comb begin
    if (table_valid[rate]) dispatch_state = LOAD;
    else if (fail[rate])   dispatch_state = FAIL;
    else                   dispatch_state = SETTLE;
  end

  // BAND CHOICE
  // A band qualifies for a rate when its low and high counts bracket the rate's target count
  // of 2N strictly. Its margin is the distance to the nearer edge. All five rates weigh the
  // same band at once.
  assign low  = count_low[choose_band[2:0]];
  assign high = count_high[choose_band[2:0]];

  for (genvar r = 0; r < 5; r++) begin : g_weigh
    localparam logic [7:0] TARGET = 8'(unsigned'(8 * (r + 4)));
    assign brackets[r] = low_ok[choose_band[2:0]] && high_ok[choose_band[2:0]]
                         && low < TARGET && TARGET < high;
    assign margin[r]   = (TARGET - low < high - TARGET) ? TARGET - low : high - TARGET;
  end

  assign trim_span = choose_rate < 3'd5 ? best_span[choose_rate] : 8'd0;

  lunaquad_gain_trim trim (
    .rate(choose_rate), .span(trim_span), .code(trim_code), .in_range(trim_in_range)
  );

  // NEXT STATE
  always_comb begin
    next_state = state;
    if (power_down) begin
      next_state = OFF;
    end else if (!start && state != OFF && state != MANUAL) begin
      next_state = MANUAL;
    end else begin
      case (state)
        OFF:     next_state = state_t'(start ? BIAS : MANUAL);
        MANUAL:  if (start) next_state = BIAS;
        BIAS:    if (bias_ready) next_state = CMFB;
        CMFB:    if (timer == '0) next_state = dispatch_state;
        SETTLE:  if (timer == '0) next_state = COUNT;
        // The last read of the low pass overlaps the high preset's settling. The choice waits
        // for every read.
        COUNT:   if (!sweep_high && counting && count_closing[counter] && sweep_band == 3'd7)
                   next_state = SETTLE;
                 else if (sweep_high && sweep_end && count_busy == 2'b00)
                   next_state = CHOOSE;
        // the last entry is written one edge after its commit, so the dispatch waits for it
        CHOOSE:  if (choose_rate == 3'd5 && !table_write) next_state = dispatch_state;
        LOAD:    if (rate != active_rate) next_state = dispatch_state;
                 else if (timer == '0) next_state = ACQUIRE;
        ACQUIRE: if (rate != active_rate) next_state = dispatch_state;
                 else if (locked) next_state = LOCKED;
                 else if (relock == '0 && !override_any)
                   next_state = state_t'(retried ? FAIL : SETTLE);
        LOCKED:  if (rate != active_rate) next_state = dispatch_state;
                 else if (loss) next_state = state_t'(override_any ? ACQUIRE : SETTLE);
        // an entry retired on the way in still reads valid for one cycle
        FAIL:    if (rate != active_rate || (table_valid[rate] && !table_clear))
                   next_state = dispatch_state;
        default: next_state = OFF;
      endcase
    end
  end

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state             <= OFF;
      timer             <= '0;
      relock            <= '0;
      active_rate       <= 3'd0;
      fail              <= '0;
      retried           <= 1'b0;
      sweep_high        <= 1'b0;
      sweep_band        <= 3'd0;
      sweep_end         <= 1'b0;
      counting          <= 1'b0;
      counted           <= '0;
      count_low         <= '0;
      count_high        <= '0;
      low_ok            <= '0;
      high_ok           <= '0;
      choose_rate       <= 3'd0;
      choose_band       <= 4'd0;
      best_found        <= '0;
      best_band         <= '0;
      best_margin       <= '0;
      best_span         <= '0;
      table_write       <= 1'b0;
      table_write_rate  <= 3'd0;
      table_write_valid <= 1'b0;
      table_write_band  <= 3'd0;
      table_write_icp   <= 4'd0;
      table_clear       <= 1'b0;
      table_clear_rate  <= 3'd0;
    end else begin
      state       <= next_state;
      table_write <= 1'b0;
      table_clear <= 1'b0;

      // work within a step
      case (state)
        CMFB, SETTLE, CHOOSE:
          if (timer != '0) timer <= timer - 1'b1;

        COUNT:
          if (!counting) begin
            if (count_start[counter]) counting <= 1'b1;
          end else if (count_closing[counter]) begin
            counting   <= 1'b0;
            sweep_band <= sweep_band + 1'b1;
            sweep_end  <= sweep_band == 3'd7;
          end

        LOAD:
          begin
            relock <= relock - 1'b1;
            if (timer != '0) timer <= timer - 1'b1;
          end

        ACQUIRE:
          if (relock != '0) relock <= relock - 1'b1;
          else if (override_any) relock <= RELOCK_WIDTH'(RELOCK_CYCLES - 1);

        default: ;
      endcase

      // band choice and table writes
      if (state == CHOOSE) begin
        if (!choose_band[3]) begin
          for (int r = 0; r < 5; r++)
            if (brackets[r] && (!best_found[r] || margin[r] > best_margin[r])) begin
              best_found[r]  <= 1'b1;
              best_band[r]   <= choose_band[2:0];
              best_margin[r] <= margin[r];
              best_span[r]   <= high - low;
            end
          choose_band <= choose_band + 1'b1;
        end else if (choose_rate != 3'd5) begin
          table_write       <= 1'b1;
          table_write_rate  <= choose_rate;
          table_write_valid <= best_found[choose_rate] && trim_in_range;
          table_write_band  <= best_band[choose_rate];
          table_write_icp   <= trim_code;
          fail[choose_rate] <= !(best_found[choose_rate] && trim_in_range);
          choose_rate       <= choose_rate + 1'b1;
        end
      end

      // counts, stored wherever the sequencer has gone on to
      if (count_start[0]) counted[0] <= {sweep_high, sweep_band};
      if (count_start[1]) counted[1] <= {sweep_high, sweep_band};
      if (read) begin
        if (read_tag[3]) begin
          count_high[read_tag[2:0]] <= read_value;
          high_ok[read_tag[2:0]]    <= read_ok;
        end else begin
          count_low[read_tag[2:0]] <= read_value;
          low_ok[read_tag[2:0]]    <= read_ok;
        end
      end

      // entering a step
      if (next_state != state || rate_change) begin
        case (next_state)
          CMFB:
            timer <= TIMER_WIDTH'(CMFB_CYCLES - 1);
          SETTLE: begin
            sweep_high <= state == COUNT;
            sweep_band <= 3'd0;
            sweep_end  <= 1'b0;
            timer      <= TIMER_WIDTH'(PRESET_CYCLES - 1);
          end
          COUNT:
            counting <= 1'b0;
          // The mid preset's settling starts here and runs on through LOAD.
          CHOOSE: begin
            choose_rate <= 3'd0;
            choose_band <= 4'd0;
            best_found  <= '0;
            timer       <= TIMER_WIDTH'(PRESET_CYCLES - 1);
          end
          LOAD: begin
            active_rate <= rate;
            if (state != CHOOSE) timer <= TIMER_WIDTH'(PRESET_CYCLES - 1);
            relock      <= RELOCK_WIDTH'(RELOCK_CYCLES - 1);
          end
          ACQUIRE:
            if (state == LOCKED) relock <= RELOCK_WIDTH'(RELOCK_CYCLES - 1);
          FAIL:
            active_rate <= rate;
          default: ;
        endcase

        // a relock that timed out or a lock lost in operation retires the entry
        if ((state == ACQUIRE || state == LOCKED) && !rate_change
            && (next_state == SETTLE || next_state == FAIL)) begin
          table_clear      <= 1'b1;
          table_clear_rate <= active_rate;
        end
        if (state == ACQUIRE && !rate_change && next_state == FAIL) fail[active_rate] <= 1'b1;
        if ((state == ACQUIRE || state == LOCKED) && !rate_change && next_state == SETTLE)
          retried <= 1'b1;
        if (next_state == LOCKED || next_state == BIAS) retried <= 1'b0;
      end
    end

  // ANALOG CONTROLS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band       <= 3'd0;
      icp        <= 4'd0;
      mod        <= 3'd0;
      preset     <= MID;
      cmfb_force <= 1'b0;
      pd         <= 1'b1;
    end else begin
      pd         <= state == OFF;
      cmfb_force <= state == CMFB;
      case (state)
        SETTLE, COUNT: begin
          band   <= sweep_band;
          mod    <= SWEEP_MOD;
          preset <= sweep_high ? HIGH : LOW;
        end
        LOAD, ACQUIRE, LOCKED: begin
          band   <= band_override ? band_value : table_band[active_rate];
          icp    <= icp_override ? icp_value : table_icp[active_rate];
          mod    <= active_rate;
          preset <= state == LOAD ? MID : CLOSED;
        end
        MANUAL: begin
          band   <= band_override ? band_value : table_band[rate];
          icp    <= icp_override ? icp_value : table_icp[rate];
          mod    <= rate;
          preset <= CLOSED;
        end
        default:
          preset <= MID;
      endcase
    end

  // FREQUENCY COUNT
  // A count is the number of fb edges between the window's reference-domain edges, since the
  // synchronizer delays both ends alike. The band can therefore move on half a cycle after the
  // window falls, while that count is still read back. The next window, on the other counter,
  // opens once the band output has held the new band for a cycle, so a band costs
  // COUNT_CYCLES + 2. A window left open by an aborted sweep finishes before its counter
  // starts again.
  assign counter = sweep_band[0];

  // A count is read at most 32 cycles after its window closed, and the other counter's window
  // closes 66 cycles later, so the two never read in the same cycle.
  assign read       = count_done[0] || count_done[1];
  assign read_tag   = count_done[1] ? counted[1] : counted[0];
  assign read_value = count_done[1] ? count_value[1] : count_value[0];
  assign read_ok    = count_done[1] ? count_ok[1] : count_ok[0];

  always_comb begin
    count_start = 2'b00;
    count_start[counter] = state == COUNT && !counting && !sweep_end && band == sweep_band
                           && !count_busy[counter];
  end

  // STATUS
  assign lock_run   = state == MANUAL || state == ACQUIRE || state == LOCKED;
  assign busy       = state != OFF && state != MANUAL && state != LOCKED && state != FAIL;
  assign cal_fail   = fail[rate];
  assign state_code = state;
endmodule

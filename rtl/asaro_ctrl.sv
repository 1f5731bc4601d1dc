// Asaro-Phase control on ref_clk: start-up, band search and trim, lock detection, monitor and registers
//
// After reset we enable the bias, raise start, and then enable the ring's mirror and pump, which ramp in
// over START_CYCLES with the start devices on. After each release we count fb_clk briefly, and a ring
// that gives next to no edges (latched) gets start again, up to START_TRIES starts before cal_fail. The
// band is then searched at the middle tap and counted at both ends of the control window, which checks
// the target and sets the pump trim, and the trim is in force before hold drops and the loop closes.
// Lock and loss of lock are judged on exact window counts, and a loss repeats the start-up step.
module asaro_ctrl
  import asaro_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,

  // APB3
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // analog side
  input  logic        fb_clk,
  input  logic        pe,
  input  logic        mon_cmp,
  output logic        bias_en,
  output logic        ring_en,
  output logic        start,
  output logic        hold,
  output logic        sel_lo,
  output logic        sel_hi,
  output logic [1:0]  trim,
  output logic [2:0]  band,
  output logic [1:0]  ratio,
  output logic        mon_en,
  output logic [4:0]  mon_sel,
  output logic [7:0]  mon_code,
  output logic        mon_clk,

  // status
  output logic        lock,
  output logic        cal_fail,
  output logic        mon_fail
);

  localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, START = 4'd2, TRIAL = 4'd3, NEIGHBOUR = 4'd4,
                         LINEAR = 4'd5, ENDS = 4'd6, CLOSED = 4'd7, FAILED = 4'd8, OPEN = 4'd9,
                         RELEASE = 4'd10;

  // register addresses
  localparam logic [7:0] REG_CONTROL = 8'h00, REG_COMMAND = 8'h04, REG_RATIO = 8'h08, REG_STATUS = 8'h0c,
                         REG_EVENTS = 8'h10, REG_CALIBRATION = 8'h14, REG_ENDS = 8'h18, REG_LOCK = 8'h1c,
                         REG_MON_FREQ = 8'h20, REG_MON_CHECKS = 8'h24, REG_MON_CODE = 8'h40;

  logic [GRAY_BITS-1:0] edges;

  asaro_fb_counter counter (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .fb_clk(fb_clk),
    .edges(edges)
  );

  // pe sampled on the falling edge, like the counter
  logic pe_fall, pe_sync1, pe_sync2;
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) pe_fall <= 1'b0;
    else pe_fall <= pe;
  end
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      pe_sync1 <= 1'b0;
      pe_sync2 <= 1'b0;
    end else begin
      pe_sync1 <= pe_fall;
      pe_sync2 <= pe_sync1;
    end
  end

  // registers written over APB
  logic       relock_auto, monitor_auto;
  logic [3:0] divide;
  logic       recalibrate, monitor_request;
  logic       lock_lost, divider_fault, start_retry;

  // sequencer state
  logic [3:0] state;
  logic [7:0] timer;
  logic [9:0] total;
  logic [9:0] counted;
  logic [7:0] length;
  logic [2:0] sar_bit, sar_code;
  logic       second;
  logic       linear_done;
  logic       moved_up, moved_down;
  logic [2:0] best_band;
  logic [9:0] best_error;
  logic [7:0] counts [BANDS];
  logic [BANDS-1:0] valid;
  logic [9:0] ends_low, ends_high;
  logic [2:0] band_q;
  logic [1:0] trim_q;
  logic       cal_fail_q;
  logic [1:0] retries;
  logic [7:0] release_count;

  // lock detection
  logic [4:0] window_timer;
  logic [6:0] window_total;
  logic [5:0] window_count;
  logic       window_pe;
  logic [2:0] good_windows;
  logic [6:0] windows_closed;
  logic [2:0] pe_run;
  logic [7:0] inexact_windows;
  logic       lock_q;

  // measurement: settle, then count over the last length cycles
  always_comb begin
    case (state)
      TRIAL, NEIGHBOUR, LINEAR: length = 8'(TRIAL_CYCLES);
      RELEASE: length = 8'(RELEASE_CYCLES);
      default: length = 8'(WINDOW_CYCLES);
    endcase
  end
  assign total = counted + 10'(edges);

  function automatic logic [9:0] distance(input logic [9:0] count, input int target);
    return (int'(count) > target) ? 10'(int'(count) - target) : 10'(target - int'(count));
  endfunction

  // A count below that of a lower band, or above that of a higher one, is a divider fault. While a trial
  // settles, we scan the stored counts (each twice, by the timer's low bits) for the largest below the
  // band and the smallest above it, so the trial's end needs only two compares. Trial counts stay below
  // 171 up to the divider's 1.2 GHz, and are stored to 8 bits, saturated.
  logic [7:0] trial_count, below_max, above_min;
  logic [2:0] scan;
  logic       scanning, scan_first, below_hit, above_hit, falls;
  assign trial_count = (total > 10'd255) ? 8'd255 : total[7:0];
  assign scan = timer[2:0];
  assign scanning = (state == TRIAL || state == NEIGHBOUR || state == LINEAR) && timer >= 8'(TRIAL_CYCLES);
  assign scan_first = (timer == 8'(SETTLE_CYCLES + TRIAL_CYCLES - 1));
  assign below_hit = valid[scan] && (scan < band_q) && (scan_first || counts[scan] > below_max);
  assign above_hit = valid[scan] && (scan > band_q) && (scan_first || counts[scan] < above_min);
  assign falls = (trial_count < below_max) || (trial_count > above_min);

  // The first scan step loads both, so they need no reset.
  always_ff @(posedge ref_clk) begin
    if (scanning) begin
      if (below_hit) below_max <= counts[scan];
      else if (scan_first) below_max <= '0;
      if (above_hit) above_min <= counts[scan];
      else if (scan_first) above_min <= '1;
    end
  end

  // The counts are read only where valid is set, so they need no reset.
  always_ff @(posedge ref_clk) begin
    if ((state == TRIAL || state == NEIGHBOUR || state == LINEAR) && timer == 8'd0) counts[band_q] <= trial_count;
  end

  // Trim from the window-end span (high count - low count) * N, taken as the high-tap count ends. The
  // span passes a threshold when the count difference passes the threshold over N, rounded down.
  function automatic logic [9:0] span_limit(input int threshold, input logic [3:0] divisor);
    case (divisor)
      4'd9: return 10'(threshold / 9);
      4'd10: return 10'(threshold / 10);
      4'd11: return 10'(threshold / 11);
      default: return 10'(threshold / 12);
    endcase
  endfunction

  logic [9:0] span;
  logic [1:0] trim_pick;
  assign span = total - ends_low;
  always_comb begin
    if (total < ends_low) trim_pick = 2'd3;
    else if (span > span_limit(TRIM_SPAN_075, divide)) trim_pick = 2'd0;
    else if (span > span_limit(TRIM_SPAN_100, divide)) trim_pick = 2'd1;
    else if (span > span_limit(TRIM_SPAN_125, divide)) trim_pick = 2'd2;
    else trim_pick = 2'd3;
  end

  logic window_end, window_exact, window_off;
  assign window_end = (state == CLOSED) && (window_timer == 5'd0);
  assign window_exact = (int'(window_total) + int'(edges) == LOCK_WINDOW) && !window_pe && !pe_sync2;
  assign window_off = (int'(window_total) + int'(edges) >= LOCK_WINDOW + LOSS_COUNT_OFF)
                   || (int'(window_total) + int'(edges) <= LOCK_WINDOW - LOSS_COUNT_OFF);

  // next search code, and whether a linear step beats the best band so far
  logic [2:0] sar_next;
  logic       take;
  assign sar_next = (int'(total) < TRIAL_CYCLES) ? (sar_code | sar_bit) : sar_code;
  assign take = (band_q == 3'd0) || (distance(total, TRIAL_CYCLES) < best_error);

  logic lose;
  assign lose = lock_q && ((window_end && window_off) || (int'(pe_run) + int'(pe_sync2) >= LOSS_PE_EDGES));

  task automatic measure_trial(input logic [2:0] next_band);
    band_q <= next_band;
    timer <= 8'(SETTLE_CYCLES + TRIAL_CYCLES - 1);
    counted <= '0;
  endtask

  task automatic measure_window(input logic [2:0] next_band);
    band_q <= next_band;
    timer <= 8'(SETTLE_CYCLES + WINDOW_CYCLES - 1);
    counted <= '0;
  endtask

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      counted <= '0;
      sar_bit <= '0;
      sar_code <= '0;
      second <= 1'b0;
      linear_done <= 1'b0;
      moved_up <= 1'b0;
      moved_down <= 1'b0;
      best_band <= '0;
      best_error <= '0;
      valid <= '0;
      ends_low <= '0;
      ends_high <= '0;
      band_q <= '0;
      cal_fail_q <= 1'b0;
      retries <= '0;
      release_count <= '0;
      window_timer <= '0;
      window_total <= '0;
      window_count <= '0;
      window_pe <= 1'b0;
      good_windows <= '0;
      windows_closed <= '0;
      pe_run <= '0;
      inexact_windows <= '0;
      lock_q <= 1'b0;
      lock_lost <= 1'b0;
      divider_fault <= 1'b0;
      start_retry <= 1'b0;
    end else begin
      if (state != OFF && state != BIAS && state != START && timer != 8'd0) timer <= timer - 8'd1;
      if (timer < length) counted <= total;

      case (state)
        OFF: begin
          timer <= 8'(BIAS_CYCLES - 1);
          state <= BIAS;
        end

        BIAS: begin
          if (timer == 8'd0) begin
            timer <= 8'(START_CYCLES - 1);
            state <= START;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        // start devices on and pump held, then the release check
        START: begin
          if (timer == 8'd0) begin
            state <= RELEASE;
            timer <= 8'(RELEASE_SETTLE_CYCLES + RELEASE_CYCLES - 1);
            counted <= '0;
          end else begin
            timer <= timer - 8'd1;
          end
        end

        // a latched ring gives no edges after release, so start again, else a new search from the top bit
        RELEASE: begin
          if (timer == 8'd0) begin
            release_count <= (total > 10'd255) ? 8'd255 : total[7:0];
            if (int'(total) < RELEASE_MIN_EDGES) begin
              start_retry <= 1'b1;
              if (int'(retries) + 1 >= START_TRIES) begin
                cal_fail_q <= 1'b1;
                state <= FAILED;
              end else begin
                retries <= retries + 2'd1;
                timer <= 8'(START_CYCLES - 1);
                state <= START;
              end
            end else begin
              retries <= '0;
              sar_bit <= 3'b100;
              sar_code <= '0;
              valid <= '0;
              linear_done <= 1'b0;
              moved_up <= 1'b0;
              moved_down <= 1'b0;
              cal_fail_q <= 1'b0;
              state <= TRIAL;
              band_q <= 3'b100;
              timer <= 8'(SETTLE_CYCLES + TRIAL_CYCLES - 1);
              counted <= '0;
            end
          end
        end

        TRIAL: begin
          if (timer == 8'd0) begin
            valid[band_q] <= 1'b1;
            if (falls) begin
              divider_fault <= 1'b1;
              valid <= '0;
              state <= LINEAR;
              measure_trial(3'd0);
            end else begin
              sar_code <= sar_next;
              sar_bit <= sar_bit >> 1;
              if (sar_bit == 3'b001) begin
                second <= 1'b0;
                state <= NEIGHBOUR;
                measure_trial(sar_next);
              end else begin
                measure_trial(sar_next | (sar_bit >> 1));
              end
            end
          end
        end

        // the chosen band and its upper neighbour, nearer count kept
        NEIGHBOUR: begin
          if (timer == 8'd0) begin
            valid[band_q] <= 1'b1;
            if (falls) begin
              divider_fault <= 1'b1;
              valid <= '0;
              state <= LINEAR;
              measure_trial(3'd0);
            end else if (!second) begin
              best_band <= band_q;
              best_error <= distance(total, TRIAL_CYCLES);
              if (band_q == 3'(BANDS - 1)) begin
                second <= 1'b0;
                state <= ENDS;
                measure_window(band_q);
              end else begin
                second <= 1'b1;
                measure_trial(band_q + 3'd1);
              end
            end else begin
              second <= 1'b0;
              state <= ENDS;
              if (distance(total, TRIAL_CYCLES) < best_error) begin
                best_band <= band_q;
                measure_window(band_q);
              end else begin
                measure_window(best_band);
              end
            end
          end
        end

        // after a divider fault: up from band 0 to the first band that reaches the target
        LINEAR: begin
          if (timer == 8'd0) begin
            valid[band_q] <= 1'b1;
            if (falls || linear_done) begin
              cal_fail_q <= 1'b1;
              state <= FAILED;
            end else begin
              if (take) begin
                best_band <= band_q;
                best_error <= distance(total, TRIAL_CYCLES);
              end
              if (int'(total) >= TRIAL_CYCLES || band_q == 3'(BANDS - 1)) begin
                linear_done <= 1'b1;
                second <= 1'b0;
                state <= ENDS;
                measure_window(take ? band_q : best_band);
              end else begin
                measure_trial(band_q + 3'd1);
              end
            end
          end
        end

        // low tap, then high tap; the band must reach the target between them
        ENDS: begin
          if (timer == 8'd0) begin
            if (!second) begin
              ends_low <= total;
              second <= 1'b1;
              measure_window(band_q);
            end else begin
              ends_high <= total;
              second <= 1'b0;
              // a count that falls as vctrl rises is a divider fault too
              if (total < ends_low) begin
                divider_fault <= 1'b1;
                if (linear_done) begin
                  cal_fail_q <= 1'b1;
                  state <= FAILED;
                end else begin
                  valid <= '0;
                  state <= LINEAR;
                  measure_trial(3'd0);
                end
              end else if (int'(ends_low) > WINDOW_CYCLES) begin
                if (band_q == 3'd0 || moved_up) begin
                  cal_fail_q <= 1'b1;
                  state <= FAILED;
                end else begin
                  moved_down <= 1'b1;
                  measure_window(band_q - 3'd1);
                end
              end else if (int'(total) < WINDOW_CYCLES) begin
                if (band_q == 3'(BANDS - 1) || moved_down) begin
                  cal_fail_q <= 1'b1;
                  state <= FAILED;
                end else begin
                  moved_up <= 1'b1;
                  measure_window(band_q + 3'd1);
                end
              end else begin
                state <= CLOSED;
                window_timer <= 5'(LOCK_WINDOW - 1);
                window_total <= '0;
                window_pe <= 1'b0;
                good_windows <= '0;
                windows_closed <= '0;
                pe_run <= '0;
              end
            end
          end
        end

        CLOSED: begin
          window_timer <= window_timer - 5'd1;
          window_total <= window_total + 7'(edges);
          window_pe <= window_pe | pe_sync2;
          pe_run <= pe_sync2 ? ((pe_run == 3'(LOSS_PE_EDGES)) ? pe_run : pe_run + 3'd1) : 3'd0;

          if (window_end) begin
            window_count <= 6'(int'(window_total) + int'(edges));
            window_total <= '0;
            window_pe <= 1'b0;
            window_timer <= 5'(LOCK_WINDOW - 1);
            if (!lock_q) begin
              windows_closed <= windows_closed + 7'd1;
              if (window_exact) begin
                good_windows <= good_windows + 3'd1;
                if (int'(good_windows) + 1 >= LOCK_WINDOWS) begin
                  lock_q <= 1'b1;
                  inexact_windows <= '0;
                end
              end else begin
                good_windows <= '0;
              end
            end else if (!window_exact && inexact_windows != 8'hff) begin
              inexact_windows <= inexact_windows + 8'd1;
            end
          end

          if (lose) begin
            lock_q <= 1'b0;
            lock_lost <= 1'b1;
            if (relock_auto) begin
              timer <= 8'(START_CYCLES - 1);
              state <= START;
            end else begin
              state <= OPEN;
            end
          end else if (!lock_q && window_end && int'(windows_closed) + 1 >= LOCK_TIMEOUT_WINDOWS && relock_auto) begin
            timer <= 8'(START_CYCLES - 1);
            state <= START;
          end
        end

        default: ;
      endcase

      // restart on command, from the start-up step once the bias runs
      if (recalibrate && state != OFF && state != BIAS) begin
        lock_q <= 1'b0;
        cal_fail_q <= 1'b0;
        retries <= '0;
        timer <= 8'(START_CYCLES - 1);
        state <= START;
      end

      // write-one-to-clear events
      if (psel && penable && pwrite && paddr == REG_EVENTS) begin
        if (pwdata[0] && !lose) lock_lost <= 1'b0;
        if (pwdata[1]) divider_fault <= 1'b0;
        if (pwdata[2] && !(state == RELEASE && timer == 8'd0 && int'(total) < RELEASE_MIN_EDGES)) start_retry <= 1'b0;
      end
    end
  end

  // analog controls, registered from the state
  logic hold_next;
  assign hold_next = !(state == CLOSED || state == OPEN);

  // Start rises a cycle before ring_en, so the mirror's and pump's current ramps in with the start
  // devices already on, and ring_en then stays high for the whole START_CYCLES.
  logic start_next;
  assign start_next = (state == START) || (state == BIAS && timer == 8'd0);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      ring_en <= 1'b0;
      start <= 1'b0;
      sel_lo <= 1'b0;
      sel_hi <= 1'b0;
      band <= '0;
      trim_q <= 2'd1;
    end else begin
      bias_en <= (state != OFF);
      ring_en <= (state != OFF && state != BIAS);
      start <= start_next;
      sel_lo <= (state == ENDS) && !second;
      sel_hi <= (state == ENDS) && second;
      band <= band_q;
      if (state == ENDS && timer == 8'd0 && second) trim_q <= trim_pick;
    end
  end

  // The trim changes on the edge that ends the window counts, half a cycle before hold falls, so the
  // first comparison after the close already pumps at the new trim.
  assign trim = trim_q;

  // hold falls between reference edges, so the detector's first edge after it is a reference edge
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) hold <= 1'b1;
    else hold <= hold_next;
  end

  assign ratio = 2'(divide - 4'(RATIO_MIN));
  assign lock = lock_q;
  assign cal_fail = cal_fail_q;

  // monitor, after each lock
  logic       monitor_busy, monitor_done, selftest_fail, freq_fail;
  logic [9:0] freq_count;
  logic [7:0] duty_fail, spacing_fail, read_code;
  logic       lock_was;
  logic       monitor_run;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) lock_was <= 1'b0;
    else lock_was <= lock_q;
  end
  assign monitor_run = lock_q && ((monitor_auto && !lock_was) || monitor_request);

  asaro_monitor monitor (
    .clk(ref_clk),
    .rst_n(rst_n),
    .run(monitor_run),
    .abort(!lock_q),
    .edges(edges),
    .mon_cmp(mon_cmp),
    .read_index(paddr[6:2] - 5'd16),
    .mon_en(mon_en),
    .mon_sel(mon_sel),
    .mon_code(mon_code),
    .mon_clk(mon_clk),
    .busy(monitor_busy),
    .done(monitor_done),
    .selftest_fail(selftest_fail),
    .freq_fail(freq_fail),
    .freq_count(freq_count),
    .duty_fail(duty_fail),
    .spacing_fail(spacing_fail),
    .read_code(read_code)
  );
  assign mon_fail = selftest_fail;

  // APB3 register block
  logic address_known, address_writable, write_bad;
  logic [31:0] read_data;
  logic access, write;
  assign access = psel && penable;
  assign write = access && pwrite;

  always_comb begin
    address_known = 1'b1;
    address_writable = 1'b0;
    read_data = '0;
    case (paddr)
      REG_CONTROL: begin
        address_writable = 1'b1;
        read_data = {30'd0, monitor_auto, relock_auto};
      end
      REG_COMMAND: address_writable = 1'b1;
      REG_RATIO: begin
        address_writable = 1'b1;
        read_data = {28'd0, divide};
      end
      REG_STATUS: read_data = {20'd0, 4'(state), 2'd0, (duty_fail != 8'd0 || spacing_fail != 8'd0 || freq_fail),
                               monitor_done, monitor_busy, selftest_fail, cal_fail_q, lock_q};
      REG_EVENTS: begin
        address_writable = 1'b1;
        read_data = {29'd0, start_retry, divider_fault, lock_lost};
      end
      REG_CALIBRATION: read_data = {14'd0, retries, release_count, 2'd0, trim_q, 1'b0, band_q};
      REG_ENDS: read_data = {6'd0, ends_high, 6'd0, ends_low};
      REG_LOCK: read_data = {16'd0, inexact_windows, 2'd0, window_count};
      REG_MON_FREQ: read_data = {15'd0, freq_fail, 6'd0, freq_count};
      REG_MON_CHECKS: read_data = {16'd0, spacing_fail, duty_fail};
      default: begin
        if (paddr[1:0] == 2'd0 && paddr >= REG_MON_CODE && paddr < REG_MON_CODE + 8'(4 * MON_READINGS))
          read_data = {24'd0, read_code};
        else
          address_known = 1'b0;
      end
    endcase
  end

  assign write_bad = (paddr == REG_RATIO) && ((int'(pwdata) < RATIO_MIN) || (int'(pwdata) > RATIO_MAX));
  assign prdata = (access && !pwrite) ? read_data : 32'd0;
  assign pready = 1'b1;
  assign pslverr = access && (!address_known || (pwrite && (!address_writable || write_bad)));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      relock_auto <= 1'b1;
      monitor_auto <= 1'b1;
      divide <= 4'(RATIO_MAX);
      recalibrate <= 1'b0;
      monitor_request <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      monitor_request <= 1'b0;
      if (write && address_known && address_writable && !write_bad) begin
        case (paddr)
          REG_CONTROL: begin
            relock_auto <= pwdata[0];
            monitor_auto <= pwdata[1];
          end
          REG_COMMAND: begin
            recalibrate <= pwdata[0];
            monitor_request <= pwdata[1];
          end
          REG_RATIO: divide <= pwdata[3:0];
          default: ;
        endcase
      end
    end
  end

endmodule

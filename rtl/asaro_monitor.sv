// Monitor sequencer: self-test, frequency count, duty and spacing readings with their checks
//
// Each reading selects a detector input, holds the ladder at code 255 while the average settles, then
// finds the code by an 8-bit binary search, one comparator clock per bit. The self-test reads 16 (zero)
// and 17 (full scale) first, and their codes correct every later reading for offset and gain. The
// rising spacing is the reading less 180 degrees times the difference of the two duty cycles, because
// the XOR averages the rising and falling spacings.
module asaro_monitor
  import asaro_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,
  input  logic                 abort,
  input  logic [GRAY_BITS-1:0] edges,
  input  logic                 mon_cmp,
  input  logic [4:0]           read_index,
  output logic                 mon_en,
  output logic [4:0]           mon_sel,
  output logic [7:0]           mon_code,
  output logic                 mon_clk,
  output logic                 busy,
  output logic                 done,
  output logic                 selftest_fail,
  output logic                 freq_fail,
  output logic [9:0]           freq_count,
  output logic [7:0]           duty_fail,
  output logic [7:0]           spacing_fail,
  output logic [7:0]           read_code
);

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, CLOCK = 2'd2, DECIDE = 2'd3;

  logic [1:0] state;
  logic       clock_low;
  logic [4:0] index;
  logic [5:0] timer;
  logic [7:0] result, bit_mask;
  logic       cmp_q;
  logic [7:0] codes [MON_READINGS];
  logic [MON_READINGS-1:0] written;
  logic       store;
  logic [7:0] freq_timer;
  logic       freq_busy;

  logic [4:0] select;
  logic [7:0] found;
  logic       last_bit;

  assign select = (index < 5'd2) ? 5'(MON_ZERO) + index : index - 5'd2;
  assign last_bit = bit_mask[0];
  assign found = (cmp_q ? (result | bit_mask) : result);

  // checks on the reading just found
  //
  // The limits are centred on 50% and 45 degrees. With s the self-test span, v the corrected code and a
  // tolerance t, the duty check (50 - t) s <= 100 v <= (50 + t) s becomes 50 |2 v - s| <= t s, and the
  // spacing check (45 - t) s <= 180 (v - d) <= (45 + t) s becomes 45 |4 (v - d) - s| <= t s, with d the
  // rise of the duty code from phase k to k + 1. One offset serves both, and a table gives the least
  // span that admits each offset up to 63, so no product is formed. Both fail when the span is negative.
  // The tolerances are in hundredths, so the table's scales are 5000 and 4500.
  localparam int DUTY_TOLERANCE = MON_DUTY_SPEC_CPCT + MON_DUTY_ERROR_CPCT;
  localparam int SPACING_TOLERANCE = MON_SPACING_SPEC_CDEG + MON_SPACING_ERROR_CDEG;
  localparam int OFFSET_BITS = 6;

  function automatic logic [8:0] least_span(input int scale, input int tolerance, input int offset);
    int least;
    least = (scale * offset + tolerance - 1) / tolerance;
    return (least > 255) ? 9'd256 : 9'(least);
  endfunction

  logic [7:0] zero, duty_here, duty_next;
  logic signed [9:0] span, rise, shifted_code;
  logic signed [12:0] offset;
  logic [12:0] offset_size;
  logic [8:0] span_needed;
  logic spacing, reading_bad, selftest_bad;

  assign zero = codes[MON_ZERO];
  assign span = 10'(codes[MON_FULL]) - 10'(zero);
  assign spacing = select[3];

  // Reads as AND-OR selections: an indexed read of the array maps to a shifter of all its bits.
  always_comb begin
    read_code = '0;
    duty_here = '0;
    duty_next = '0;
    for (int i = 0; i < MON_READINGS; i++) begin
      if (read_index == 5'(i) && written[i]) read_code |= codes[i];
    end
    for (int i = 0; i < 8; i++) begin
      if (select[2:0] == 3'(i)) duty_here |= codes[i];
      if (select[2:0] == 3'(i - 1)) duty_next |= codes[i];
    end
  end

  assign rise = spacing ? 10'(duty_next) - 10'(duty_here) : 10'd0;
  assign shifted_code = 10'(found) - rise;

  // 2 v - s for a duty cycle, 4 (v - d) - s for a spacing
  assign offset = spacing ? 13'(4 * 13'(shifted_code)) - 13'(3 * 13'(zero)) - 13'(codes[MON_FULL])
                          : 13'(2 * 13'(shifted_code)) - 13'(zero) - 13'(codes[MON_FULL]);
  assign offset_size = offset[12] ? 13'(-offset) : 13'(offset);

  always_comb begin
    span_needed = 9'd256;
    for (int size = 0; size < 2 ** OFFSET_BITS; size++) begin
      if (offset_size[OFFSET_BITS-1:0] == OFFSET_BITS'(size))
        span_needed = spacing ? least_span(4500, SPACING_TOLERANCE, size) : least_span(5000, DUTY_TOLERANCE, size);
    end
    if (offset_size[12:OFFSET_BITS] != '0) span_needed = 9'd256;
  end

  assign reading_bad = span[9] || (span[8:0] < span_needed);
  assign selftest_bad = (int'(zero) < MON_ZERO_MIN) || (int'(zero) > MON_ZERO_MAX)
                     || (int'(found) < MON_FULL_MIN) || (int'(found) > MON_FULL_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_q <= 1'b0;
    else cmp_q <= mon_cmp;
  end

  // frequency count over the first MON_FREQ_CYCLES of a run
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      freq_timer <= '0;
      freq_busy <= 1'b0;
      freq_count <= '0;
      freq_fail <= 1'b0;
    end else if (run && !busy) begin
      freq_timer <= 8'(MON_FREQ_CYCLES - 1);
      freq_busy <= 1'b1;
      freq_count <= '0;
      freq_fail <= 1'b0;
    end else if (freq_busy) begin
      freq_count <= freq_count + 10'(edges);
      if (freq_timer == 8'd0) begin
        freq_busy <= 1'b0;
        freq_fail <= (int'(freq_count) + int'(edges) > MON_FREQ_CYCLES + MON_FREQ_TOLERANCE)
                  || (int'(freq_count) + int'(edges) < MON_FREQ_CYCLES - MON_FREQ_TOLERANCE);
      end else begin
        freq_timer <= freq_timer - 8'd1;
      end
    end
  end

  // The codes have no reset, so that they map to enable flip-flops with no gate of their own. A code reads
  // 0 until its first reading, and every check uses codes taken earlier in the same run.
  assign store = !(abort && busy) && state == DECIDE && last_bit;

  always_ff @(posedge clk) begin
    if (store) codes[select] <= found;
  end

  // readings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      clock_low <= 1'b0;
      index <= '0;
      timer <= '0;
      result <= '0;
      bit_mask <= '0;
      mon_en <= 1'b0;
      mon_sel <= '0;
      mon_code <= 8'hff;
      mon_clk <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      selftest_fail <= 1'b0;
      duty_fail <= '0;
      spacing_fail <= '0;
      written <= '0;
    end else if (abort && busy) begin
      state <= IDLE;
      mon_en <= 1'b0;
      mon_clk <= 1'b0;
      mon_code <= 8'hff;
      busy <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (run) begin
            index <= '0;
            mon_en <= 1'b1;
            mon_sel <= 5'(MON_ZERO);
            mon_code <= 8'hff;
            timer <= 6'(MON_SETTLE_CYCLES - 1);
            busy <= 1'b1;
            done <= 1'b0;
            selftest_fail <= 1'b0;
            duty_fail <= '0;
            spacing_fail <= '0;
            state <= SETTLE;
          end
        end

        SETTLE: begin
          if (timer == 6'd0) begin
            result <= '0;
            bit_mask <= 8'h80;
            mon_code <= 8'h80;
            state <= CLOCK;
          end else begin
            timer <= timer - 6'd1;
          end
        end

        // comparator clock high for one cycle, then low for one before the decision is read
        CLOCK: begin
          if (!clock_low) begin
            mon_clk <= 1'b1;
            clock_low <= 1'b1;
          end else begin
            mon_clk <= 1'b0;
            clock_low <= 1'b0;
            state <= DECIDE;
          end
        end

        DECIDE: begin
          if (!last_bit) begin
            result <= found;
            bit_mask <= bit_mask >> 1;
            mon_code <= found | (bit_mask >> 1);
            state <= CLOCK;
          end else begin
            written[select] <= 1'b1;
            if (select == 5'(MON_FULL)) selftest_fail <= selftest_bad;
            if (select < 5'(MON_SPACING)) duty_fail[select[2:0]] <= reading_bad;
            else if (select < 5'(MON_ZERO)) spacing_fail[select[2:0]] <= reading_bad;

            if (index == 5'(MON_READINGS - 1)) begin
              mon_en <= 1'b0;
              mon_code <= 8'hff;
              busy <= 1'b0;
              done <= 1'b1;
              state <= IDLE;
            end else begin
              index <= index + 5'd1;
              mon_sel <= (index + 5'd1 < 5'd2) ? 5'(MON_ZERO) + index + 5'd1 : index - 5'd1;
              mon_code <= 8'hff;
              timer <= 6'(MON_SETTLE_CYCLES - 1);
              state <= SETTLE;
            end
          end
        end
      endcase
    end
  end

endmodule

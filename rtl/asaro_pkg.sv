// Asaro-Phase control: counts, time-outs and the monitor's select map
package asaro_pkg;

  // start-up, in ref_clk cycles
  localparam int BIAS_CYCLES = 64;
  localparam int START_CYCLES = 32;

  // Release check: fb_clk counted over RELEASE_CYCLES after RELEASE_SETTLE_CYCLES, and a count below
  // RELEASE_MIN_EDGES repeats the start, at most START_TRIES starts in a row. The threshold sits far
  // below the count of the lowest band at the low tap at N = 12, and a latched ring counts 0 (design
  // notes, logic). The settle covers the counter's synchroniser. START_TRIES may be at most 4, because
  // the retries are counted in two bits.
  localparam int RELEASE_SETTLE_CYCLES = 4;
  localparam int RELEASE_CYCLES = 16;
  localparam int RELEASE_MIN_EDGES = 2;
  localparam int START_TRIES = 4;

  // band search and window-end counts
  localparam int BANDS = 8;
  localparam int SETTLE_CYCLES = 16;
  localparam int TRIAL_CYCLES = 64;
  localparam int WINDOW_CYCLES = 128;

  // pump trim from the window-end span, (high count - low count) * N
  // Thresholds sit midway between the trims 0.75, 1, 1.25 and 1.5 for a gain of 300 MHz/V, with the
  // taps 0.8 V apart and 50 MHz counted over 128 cycles: span = 2.048 * gain in MHz/V.
  localparam int TRIM_SPAN_075 = 702;
  localparam int TRIM_SPAN_100 = 546;
  localparam int TRIM_SPAN_125 = 447;

  // lock and loss of lock
  localparam int LOCK_WINDOW = 16;
  localparam int LOCK_WINDOWS = 4;
  localparam int LOSS_COUNT_OFF = 2;
  localparam int LOSS_PE_EDGES = 4;
  localparam int LOCK_TIMEOUT_WINDOWS = 64;

  // feedback counter crossing
  localparam int GRAY_BITS = 6;

  // monitor selections: duty of phase k, spacing of k and k+1, self-test at 0 and 180 degrees
  localparam int MON_DUTY = 0;
  localparam int MON_SPACING = 8;
  localparam int MON_ZERO = 16;
  localparam int MON_FULL = 17;
  localparam int MON_READINGS = 18;

  // monitor timing and limits
  localparam int MON_SETTLE_CYCLES = 48;
  localparam int MON_FREQ_CYCLES = 128;
  localparam int MON_FREQ_TOLERANCE = 1;
  // Codes that the zero (select 16) and full-scale (select 17) self-test readings must fall within. The
  // detector's filter ratios put zero near code 23 and full scale near 229 (spice/monitor_det.spice),
  // and each window reaches about 20 codes, 56 mV at the comparator, to either side for the comparator's
  // offset from mismatch, which moves both readings the same way and which the readings' correction
  // takes out.
  localparam int MON_ZERO_MIN = 2;
  localparam int MON_ZERO_MAX = 43;
  localparam int MON_FULL_MIN = 208;
  localparam int MON_FULL_MAX = 248;

  // Duty and spacing limits around 50% and 45 deg, in hundredths of a percent and of a degree. Each
  // tolerance is the specification's plus the detector's worst measured reading error, so that a good
  // part never fails on the detector's error:
  //   spacing 300 + 506 = 806, so 36.94 to 53.06 deg
  //   duty    300 + 337 = 637, so 43.63 to 56.37%
  // The errors are the worst that the detector read at the crossings of the ranges in the monitor_det
  // bench on the schematic before its pedestal, spacing at ff, 125 C and 1.71 V and duty at ss, -40 C
  // and 1.71 V; with the pedestal both read within them (design notes, monitor_det).
  localparam int MON_SPACING_SPEC_CDEG = 300;
  localparam int MON_SPACING_ERROR_CDEG = 506;
  localparam int MON_DUTY_SPEC_CPCT = 300;
  localparam int MON_DUTY_ERROR_CPCT = 337;

  // divide ratio N = RATIO_MIN + ratio
  localparam int RATIO_MIN = 9;
  localparam int RATIO_MAX = 12;

endpackage

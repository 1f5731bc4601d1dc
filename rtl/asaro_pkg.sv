// Asaro-Phase control: counts, time-outs and the monitor's select map
package asaro_pkg;

  // start-up, in ref_clk cycles
  localparam int BIAS_CYCLES = 64;
  localparam int START_CYCLES = 32;

  // band search and window-end counts
  localparam int BANDS = 8;
  localparam int SETTLE_CYCLES = 16;
  localparam int TRIAL_CYCLES = 64;
  localparam int WINDOW_CYCLES = 128;

  // lock and loss of lock
  localparam int LOCK_WINDOW = 16;
  localparam int LOCK_WINDOWS = 4;
  localparam int LOSS_COUNT_OFF = 2;
  localparam int LOSS_PE_EDGES = 4;

  // monitor selections: duty of phase k, spacing of k and k+1, self-test at 0 and 180 degrees
  localparam int MON_DUTY = 0;
  localparam int MON_SPACING = 8;
  localparam int MON_ZERO = 16;
  localparam int MON_FULL = 17;

endpackage

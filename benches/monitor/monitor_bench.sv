// Monitor sequencer in d_cosim, with one input and one output vector

// The Icarus shim takes the time precision as its tick, and reports an error whenever ngspice steps
// back by more than one. A 100 ps tick holds the few-picosecond back-steps after a rejected step.
`timescale 1ns / 100ps

module monitor_bench
  import asaro_pkg::*;
#(
  parameter int FIRST_SPACING = 0,
  parameter int SPACINGS = 1
) (
  input  logic [2:0]  bench_in,
  output logic [14:0] bench_out
);

  logic clk, rst_n, mon_cmp;
  logic mon_en, mon_clk;
  logic [4:0] mon_sel;
  logic [7:0] mon_code;
  assign {clk, rst_n, mon_cmp} = bench_in;
  assign bench_out = {mon_en, mon_sel, mon_code, mon_clk};

  logic run;
  logic [4:0] read_index;
  logic [7:0] read_code;
  logic report;

  asaro_monitor monitor (
    .clk(clk),
    .rst_n(rst_n),
    .run(run),
    .abort(1'b0),
    .edges('0),
    .mon_cmp(mon_cmp),
    .read_index(read_index),
    .mon_en(mon_en),
    .mon_sel(mon_sel),
    .mon_code(mon_code),
    .mon_clk(mon_clk),
    .busy(),
    .done(),
    .selftest_fail(),
    .freq_fail(),
    .freq_count(),
    .duty_fail(),
    .spacing_fail(),
    .read_code(read_code)
  );

  // one run request after reset
  logic requested;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= 1'b0;
      requested <= 1'b0;
    end else begin
      run <= !requested;
      requested <= 1'b1;
    end
  end

  // Each duty reading would add a reading's length of ring time, and the spacing row needs none,
  // so the bench leaves them out. Half a cycle after the zero reading is stored, the sequencer jumps
  // to the spacing readings asked for, and after the last of them back to the full-scale reading.
  // The spacing readings then settle from the zero reading's 0 V rather than from full scale.
  logic [1:0] stage;
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= 2'd0;
    end else if (stage == 2'd0 && monitor.index == 5'd1) begin
      force monitor.index = 5'd2 + 5'(MON_SPACING + FIRST_SPACING);
      force monitor.mon_sel = 5'(MON_SPACING + FIRST_SPACING);
      release monitor.index;
      release monitor.mon_sel;
      stage <= 2'd1;
    end else if (stage == 2'd1 && monitor.index == 5'd2 + 5'(MON_SPACING + FIRST_SPACING + SPACINGS)) begin
      force monitor.index = 5'd1;
      force monitor.mon_sel = 5'(MON_FULL);
      release monitor.index;
      release monitor.mon_sel;
      stage <= 2'd2;
    end
  end

  // each stored reading through the register port, on the cycle after it is stored
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_index <= '0;
      report <= 1'b0;
    end else begin
      report <= (monitor.state == 2'd3) && monitor.last_bit;
      if ((monitor.state == 2'd3) && monitor.last_bit) read_index <= monitor.select;
      if (report) $display("monitor reading %0d code %0d", read_index, read_code);
    end
  end

endmodule

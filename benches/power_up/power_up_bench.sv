// Control logic in d_cosim for the power_up bench, with one input and one output vector

// The Icarus shim takes the time precision as its tick, and reports an error whenever ngspice steps
// back by more than one. A 100 ps tick holds the few-picosecond back-steps after a rejected step.
`timescale 1ns / 100ps

module power_up_bench
  import asaro_pkg::*;
(
  input  logic [3:0]  bench_in,
  output logic [12:0] bench_out
);

  logic ref_clk, rst_n, fb_clk, pe;
  logic bias_en, ring_en, start, hold, sel_lo, sel_hi;
  logic [1:0] trim, ratio;
  logic [2:0] band;
  assign {ref_clk, rst_n, fb_clk, pe} = bench_in;
  assign bench_out = {bias_en, ring_en, start, hold, sel_lo, sel_hi, trim, band, ratio};

  asaro_ctrl ctrl (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .psel(1'b0),
    .penable(1'b0),
    .pwrite(1'b0),
    .paddr(8'd0),
    .pwdata(32'd0),
    .prdata(),
    .pready(),
    .pslverr(),
    .fb_clk(fb_clk),
    .pe(pe),
    .mon_cmp(1'b0),
    .bias_en(bias_en),
    .ring_en(ring_en),
    .start(start),
    .hold(hold),
    .sel_lo(sel_lo),
    .sel_hi(sel_hi),
    .trim(trim),
    .band(band),
    .ratio(ratio),
    .mon_en(),
    .mon_sel(),
    .mon_code(),
    .mon_clk(),
    .lock(),
    .cal_fail(),
    .mon_fail()
  );

  // every state the sequencer enters, and each release check's count as it ends
  logic [3:0] state_was;
  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_was <= '0;
    end else begin
      state_was <= ctrl.state;
      if (ctrl.state != state_was) $display("logic state %0d at %0.1f ns", ctrl.state, $realtime);
      if (ctrl.state == 4'd10 && ctrl.timer == 8'd0) $display("logic release count %0d at %0.1f ns", ctrl.total, $realtime);
    end
  end

endmodule

* Estimated wire loads of the monitor detector, as plain capacitors like an extraction writes them

.subckt monitor_det_wires vdd vss clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7
+ sel0 sel1 sel2 sel3 sel4 code0 code1 code2 code3 code4 code5 code6 code7 en i_mon clk cmp

* taps off the clock spine, all eight of one length
Cph0 clk_ph0 vss 3f
Cph1 clk_ph1 vss 3f
Cph2 clk_ph2 vss 3f
Cph3 clk_ph3 vss 3f
Cph4 clk_ph4 vss 3f
Cph5 clk_ph5 vss 3f
Cph6 clk_ph6 vss 3f
Cph7 clk_ph7 vss 3f

* control from the logic, about 50 um each
Csel0 sel0 vss 8f
Csel1 sel1 vss 8f
Csel2 sel2 vss 8f
Csel3 sel3 vss 8f
Csel4 sel4 vss 8f
Ccode0 code0 vss 8f
Ccode1 code1 vss 8f
Ccode2 code2 vss 8f
Ccode3 code3 vss 8f
Ccode4 code4 vss 8f
Ccode5 code5 vss 8f
Ccode6 code6 vss 8f
Ccode7 code7 vss 8f
Cen en vss 8f
Cclk clk vss 8f
Ccmp cmp vss 8f

* bias line from the bias block
Ci_mon i_mon vss 10f
.ends monitor_det_wires

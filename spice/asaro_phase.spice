* Asaro-Phase analog top: the loop and its eight phases, and the monitor beside them

* The clock path alone, as the loop bench runs it
.subckt asaro_clock vdd vss en ring_en ref band0 band1 band2 ratio0 ratio1 hold sel_lo sel_hi trim0 trim1 start
+ clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 fb_clk pe i_mon
xbias vdd vss en i_vco i_mon bias
xbias_wires vdd vss en i_vco i_mon bias_wires

* detector, pump and filter
xpfd vdd vss ref fb_clk up upb dn dnb pe hold pfd
xpfd_wires vdd vss ref fb_clk up upb dn dnb pe hold pfd_wires
xcp vdd vss ring_en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp
xcp_wires vdd vss ring_en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp_wires
xlpf vctrl vss lpf
xlpf_wires vctrl vss lpf_wires

* oscillator
xmirror vdd vss ring_en vctrl band0 band1 band2 start hold i_vco vring vco_mirror
xmirror_wires vdd vss ring_en vctrl band0 band1 band2 start hold i_vco vring vco_mirror_wires
xring vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_core
xring_wires vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_core_wires

* phase buffers, every ring node on two inputs
xbuf0 vdd vss ph0 ph4 clk_ph0 phase_buffer
xbuf1 vdd vss ph1 ph5 clk_ph1 phase_buffer
xbuf2 vdd vss ph2 ph6 clk_ph2 phase_buffer
xbuf3 vdd vss ph3 ph7 clk_ph3 phase_buffer
xbuf4 vdd vss ph4 ph0 clk_ph4 phase_buffer
xbuf5 vdd vss ph5 ph1 clk_ph5 phase_buffer
xbuf6 vdd vss ph6 ph2 clk_ph6 phase_buffer
xbuf7 vdd vss ph7 ph3 clk_ph7 phase_buffer
xbuf0_wires vdd vss ph0 ph4 clk_ph0 phase_buffer_wires
xbuf1_wires vdd vss ph1 ph5 clk_ph1 phase_buffer_wires
xbuf2_wires vdd vss ph2 ph6 clk_ph2 phase_buffer_wires
xbuf3_wires vdd vss ph3 ph7 clk_ph3 phase_buffer_wires
xbuf4_wires vdd vss ph4 ph0 clk_ph4 phase_buffer_wires
xbuf5_wires vdd vss ph5 ph1 clk_ph5 phase_buffer_wires
xbuf6_wires vdd vss ph6 ph2 clk_ph6 phase_buffer_wires
xbuf7_wires vdd vss ph7 ph3 clk_ph7 phase_buffer_wires

* divider on phase 0, and its clock input copied on the other seven, each with the divider's own
* wire estimate, so every phase carries the same load
xdiv vdd vss clk_ph0 ratio0 ratio1 fb_clk divider
xdiv_wires vdd vss clk_ph0 ratio0 ratio1 fb_clk divider_wires
xdummy1 vdd vss clk_ph1 clock_dummy
xdummy2 vdd vss clk_ph2 clock_dummy
xdummy3 vdd vss clk_ph3 clock_dummy
xdummy4 vdd vss clk_ph4 clock_dummy
xdummy5 vdd vss clk_ph5 clock_dummy
xdummy6 vdd vss clk_ph6 clock_dummy
xdummy7 vdd vss clk_ph7 clock_dummy
xdummy1_wires vdd vss clk_ph1 vss vss vss divider_wires
xdummy2_wires vdd vss clk_ph2 vss vss vss divider_wires
xdummy3_wires vdd vss clk_ph3 vss vss vss divider_wires
xdummy4_wires vdd vss clk_ph4 vss vss vss divider_wires
xdummy5_wires vdd vss clk_ph5 vss vss vss divider_wires
xdummy6_wires vdd vss clk_ph6 vss vss vss divider_wires
xdummy7_wires vdd vss clk_ph7 vss vss vss divider_wires
.ends

* The divider's clock input as a dummy load: its first inverter, loaded by the second inverter's gates
* alone. The second stage's drains sit on their rails, so the dummy switches no output of its own.
.subckt clock_dummy vdd vss clk
xn1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 vss ckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

* The whole analog IP: the clock path and the monitor's detector
.subckt asaro_phase vdd vss en ring_en ref band0 band1 band2 ratio0 ratio1 hold sel_lo sel_hi trim0 trim1 start
+ clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 fb_clk pe
+ mon_en mon_sel0 mon_sel1 mon_sel2 mon_sel3 mon_sel4 mon_code0 mon_code1 mon_code2 mon_code3
+ mon_code4 mon_code5 mon_code6 mon_code7 mon_clk mon_cmp
xclock vdd vss en ring_en ref band0 band1 band2 ratio0 ratio1 hold sel_lo sel_hi trim0 trim1 start
+ clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 fb_clk pe i_mon asaro_clock
xmon vdd vss clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7
+ mon_sel0 mon_sel1 mon_sel2 mon_sel3 mon_sel4 mon_code0 mon_code1 mon_code2 mon_code3
+ mon_code4 mon_code5 mon_code6 mon_code7 mon_en i_mon mon_clk mon_cmp monitor_det
xmon_wires vdd vss clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7
+ mon_sel0 mon_sel1 mon_sel2 mon_sel3 mon_sel4 mon_code0 mon_code1 mon_code2 mon_code3
+ mon_code4 mon_code5 mon_code6 mon_code7 mon_en i_mon mon_clk mon_cmp monitor_det_wires
.ends

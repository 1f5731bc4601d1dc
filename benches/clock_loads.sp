* Next stages of the eight phase outputs, wired as in asaro_phase: samplers, divider or its dummy, monitor selector
.subckt clock_loads clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 vdd vss

* samplers of the four lanes on every output
xload0 clk_ph0 vdd vss sampler_load
xload1 clk_ph1 vdd vss sampler_load
xload2 clk_ph2 vdd vss sampler_load
xload3 clk_ph3 vdd vss sampler_load
xload4 clk_ph4 vdd vss sampler_load
xload5 clk_ph5 vdd vss sampler_load
xload6 clk_ph6 vdd vss sampler_load
xload7 clk_ph7 vdd vss sampler_load

* The divider on phase 0 is its clock buffer alone, copied from the divider's devices. Only the first
* inverter's gates sit on the phase, so the counter behind the buffer is left out.
xck1n ckb clk_ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck1p ckb clk_ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiv_wires vdd vss clk_ph0 vdd vdd vss divider_wires
xdummy1 vdd vss clk_ph1 clock_dummy
xdummy2 vdd vss clk_ph2 clock_dummy
xdummy3 vdd vss clk_ph3 clock_dummy
xdummy4 vdd vss clk_ph4 clock_dummy
xdummy5 vdd vss clk_ph5 clock_dummy
xdummy6 vdd vss clk_ph6 clock_dummy
xdummy7 vdd vss clk_ph7 clock_dummy

* The monitor's two selector gates on every phase, idle as the logic leaves them between checks:
* mon_en low holds both groups low, and mon_sel at 0 selects phase 0 in the first and phase 1 in the second.
xsa0 clk_ph0 vdd vss na0 vdd vss monitor_nand3
xsa1 clk_ph1 vss vss na1 vdd vss monitor_nand3
xsa2 clk_ph2 vss vss na2 vdd vss monitor_nand3
xsa3 clk_ph3 vss vss na3 vdd vss monitor_nand3
xsa4 clk_ph4 vss vss na4 vdd vss monitor_nand3
xsa5 clk_ph5 vss vss na5 vdd vss monitor_nand3
xsa6 clk_ph6 vss vss na6 vdd vss monitor_nand3
xsa7 clk_ph7 vss vss na7 vdd vss monitor_nand3
xsb0 clk_ph0 vss vss nb0 vdd vss monitor_nand3
xsb1 clk_ph1 vdd vss nb1 vdd vss monitor_nand3
xsb2 clk_ph2 vss vss nb2 vdd vss monitor_nand3
xsb3 clk_ph3 vss vss nb3 vdd vss monitor_nand3
xsb4 clk_ph4 vss vss nb4 vdd vss monitor_nand3
xsb5 clk_ph5 vss vss nb5 vdd vss monitor_nand3
xsb6 clk_ph6 vss vss nb6 vdd vss monitor_nand3
xsb7 clk_ph7 vss vss nb7 vdd vss monitor_nand3
xmon_wires vdd vss clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss monitor_det_wires
.ends

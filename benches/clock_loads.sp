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
* inverter's gates sit on the phase, so the counter behind the buffer is left out. The other phases
* carry the top's dummy of it, and every phase the divider's wire estimate, as in asaro_phase.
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
xdummy1_wires vdd vss clk_ph1 vss vss vss divider_wires
xdummy2_wires vdd vss clk_ph2 vss vss vss divider_wires
xdummy3_wires vdd vss clk_ph3 vss vss vss divider_wires
xdummy4_wires vdd vss clk_ph4 vss vss vss divider_wires
xdummy5_wires vdd vss clk_ph5 vss vss vss divider_wires
xdummy6_wires vdd vss clk_ph6 vss vss vss divider_wires
xdummy7_wires vdd vss clk_ph7 vss vss vss divider_wires

* the monitor's two selector gates on every phase
xsel0 clk_ph0 vdd vss selector_input
xsel1 clk_ph1 vdd vss selector_input
xsel2 clk_ph2 vdd vss selector_input
xsel3 clk_ph3 vdd vss selector_input
xsel4 clk_ph4 vdd vss selector_input
xsel5 clk_ph5 vdd vss selector_input
xsel6 clk_ph6 vdd vss selector_input
xsel7 clk_ph7 vdd vss selector_input
xmon_wires vdd vss clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss monitor_det_wires
.ends

* Input a of the monitor's two NAND3 gates on one phase, idle as the logic leaves them between checks
.subckt selector_input a vdd vss
* The two gates are merged into one device of each kind with a finger for each, like the sampler load.
* mon_en low holds the third inputs low, so the outputs sit at vdd and the second NMOS is off (on in the
* one gate that mon_sel picks, which adds only an internal node). In a design-time deck at 27 C the
* merged input draws within 0.7% of the charge of two monitor_nand3 at each corner's models.
xna vdd a m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpa vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
xnb m vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends

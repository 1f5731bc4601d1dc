* Phases bench: ring core fed by a kit-device current source, eight loaded phase buffers
.param iring=3.72m trel=25n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* start-up devices released at trel
vst start_src vss pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
rst start_src start 500

* Ring current from a 1:1 PMOS mirror of the bench's own reference current, long like the
* oscillator mirror's band sources, so vring sees a real output resistance. The diode is as wide as
* the output, so the gate recovers within a few ns from the Miller kick of the start-up step.
iref ref vss {iring}
xdiode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=2160 l=1 nf=80 ad=313.2 as=321.0 pd=23.2 ps=82.2
xsource ring_feed ref vdd vdd sky130_fd_pr__pfet_01v8 w=2160 l=1 nf=80 ad=313.2 as=321.0 pd=23.2 ps=82.2

* ammeter of the ring's current
vsense ring_feed vring 0

* the oscillator mirror's decoupling on vring, as it sits in vco_mirror
xdec1 vring vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xdec2 vring vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

xring vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_core
xring_wires vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_core_wires

* every ring node drives two buffer inputs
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

* samplers, divider or its dummy, and the monitor's selector on every output
xloads clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 vdd vss clock_loads

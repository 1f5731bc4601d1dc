* Core bench: the ring core alone, fed from a kit PMOS at a fixed gate bias, with its phase-buffer loads
.param vgate=0.9 trel=5n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ring current from a kit PMOS whose gate is held at a fixed bias
vgate gate vss {vgate}
xsource vring gate vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=72.5 pd=13.92 ps=16.82

* the mirror's own decoupling on vring, as in vco_mirror
xdec1 vring vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xdec2 vring vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* start held high, then released at trel through a kit inverter
vstart start_in vss pwl(0 0 {trel} 0 {trel+100p} {vdd})
xstartn start start_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartp start start_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xring vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_core

* every ring node drives two buffer inputs, and each buffer its samplers
xbuf0 vdd vss ph0 ph4 clk_ph0 phase_buffer
xbuf1 vdd vss ph1 ph5 clk_ph1 phase_buffer
xbuf2 vdd vss ph2 ph6 clk_ph2 phase_buffer
xbuf3 vdd vss ph3 ph7 clk_ph3 phase_buffer
xbuf4 vdd vss ph4 ph0 clk_ph4 phase_buffer
xbuf5 vdd vss ph5 ph1 clk_ph5 phase_buffer
xbuf6 vdd vss ph6 ph2 clk_ph6 phase_buffer
xbuf7 vdd vss ph7 ph3 clk_ph7 phase_buffer
xload0 clk_ph0 vdd vss sampler_load
xload1 clk_ph1 vdd vss sampler_load
xload2 clk_ph2 vdd vss sampler_load
xload3 clk_ph3 vdd vss sampler_load
xload4 clk_ph4 vdd vss sampler_load
xload5 clk_ph5 vdd vss sampler_load
xload6 clk_ph6 vdd vss sampler_load
xload7 clk_ph7 vdd vss sampler_load

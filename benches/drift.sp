* Drift bench: bias, oscillator mirror, ring core and loaded phase buffers, band and control voltage from the stimulus
.param trel=4n vring_ic=1.2

* The ring is stopped at the operating point and vring sits well above its running level, which kicks
* the band bias once the ring runs. The bench sets vring_ic from short estimate runs to avoid that.
.ic v(vring)={vring_ic}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* enable through a real source impedance
ven en_src vss {vdd}
ren en_src en 1k

* band bits and control voltage come from the stimulus (b0_src, b1_src, b2_src, vctl_src)
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k

* The control voltage is held through 1 kOhm without the loop filter, so each tap settles within a
* few nanoseconds. The filter's C1 would take microseconds through its resistor at each step.
rctl vctl_src vctrl 1k

* hold high all through, as the logic holds it through calibration
vhold hold_src vss {vdd}
rhold hold_src hold 1k

* start-up devices released at trel
vst start_src vss pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
rst start_src start 500

* the IP's analog path
xbias vdd vss en i_vco i_mon bias
xmon_load i_mon i_mon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmirror vdd vss en vctrl band0 band1 band2 start hold i_vco vring vco_mirror
xmirror_wires vdd vss en vctrl band0 band1 band2 start hold i_vco vring vco_mirror_wires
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

* samplers of the four lanes on every output
xload0 clk_ph0 vdd vss sampler_load
xload1 clk_ph1 vdd vss sampler_load
xload2 clk_ph2 vdd vss sampler_load
xload3 clk_ph3 vdd vss sampler_load
xload4 clk_ph4 vdd vss sampler_load
xload5 clk_ph5 vdd vss sampler_load
xload6 clk_ph6 vdd vss sampler_load
xload7 clk_ph7 vdd vss sampler_load

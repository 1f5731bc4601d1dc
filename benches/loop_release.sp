* Loop bench, hold release: pump, filter and the mirror's input, hold dropping with the detector idle
.param band=4 trim=1 vzero=0.9 tdrop=10n vring_hold=1.0

vdd vdd 0 {vdd}
vss vss 0 0

* detector idle, static controls through a real source impedance
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
* hold at the mid tap
vslo slo_src vss 0
vshi shi_src vss 0
rslo slo_src sel_lo 1k
rshi shi_src sel_hi 1k
vt0 t0_src vss {vdd*(trim-2*floor(trim/2))}
vt1 t1_src vss {vdd*floor(trim/2)}
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
vhold hold_src vss pwl(0 {vdd} {tdrop} {vdd} {tdrop+100p} 0)
rhold hold_src hold 1k
vb0 b0_src vss {vdd*(band-2*floor(band/2))}
vb1 b1_src vss {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_src vss {vdd*floor(band/4)}
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k
ven en_src vss {vdd}
ren en_src en 1k
vst start_src vss 0
rst start_src start 500

xcp vdd vss en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp
xcp_wires vdd vss en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp_wires
xlpf vctrl vss lpf
xlpf_wires vctrl vss lpf_wires

* the oscillator mirror loads vctrl, with vring held at its level in lock
xbias vdd vss en i_vco i_mon bias
xbias_wires vdd vss en i_vco i_mon bias_wires
xmon_load i_mon i_mon vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmirror vdd vss en vctrl band0 band1 band2 start hold i_vco vring vco_mirror
xmirror_wires vdd vss en vctrl band0 band1 band2 start hold i_vco vring vco_mirror_wires
vring vring vss {vring_hold}

* C1 starts at the lock estimate; vctrl is left to the hold driver, because forcing it too upsets the
* driver's operating point and it then swings by up to 0.1 V for about 30 ns
.ic v(xlpf.zero)={vzero}

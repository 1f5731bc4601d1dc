* Loop bench, oscillator mirror alone: current into vring against vctrl, vring held by the bench
.param band=4 vring_hold=1.0 vctrl_set=0.9

vdd vdd 0 {vdd}
vss vss 0 0

vb0 b0_src vss {vdd*(band-2*floor(band/2))}
vb1 b1_src vss {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_src vss {vdd*floor(band/4)}
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k
ven en_src vss {vdd}
ren en_src en 1k
* start and hold low, as in lock
vst start_src vss 0
rst start_src start 500
vhold hold_src vss 0
rhold hold_src hold 1k
vctl vctrl vss {vctrl_set}

xbias vdd vss en i_vco i_mon bias
xbias_wires vdd vss en i_vco i_mon bias_wires
xmon_load i_mon i_mon vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmirror vdd vss en vctrl band0 band1 band2 start hold i_vco vring vco_mirror
xmirror_wires vdd vss en vctrl band0 band1 band2 start hold i_vco vring vco_mirror_wires
vring vring vss {vring_hold}

* the sweep's points converge from gmin stepping at some corners, so they need the tighter tolerance
.option reltol=1e-5

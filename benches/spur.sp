* Spur bench: detector, pump and filter in lock, reference and feedback through 200 ohm at 50 MHz
.param period=20n first=5n edge=100p delay=0 trim=1 vlock=0.9 band=4 vring_lock=1.0

vdd vdd 0 {vdd}
vss vss 0 0

* reference and feedback clocks, feedback late by delay
vref ref_source vss pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
rref ref_source ref 200
vfb fb_source vss pulse(0 {vdd} {first+delay} {edge} {edge} {period/2-edge} {period})
rfb fb_source fb 200

* static controls from the logic, through a real source impedance
vhold hold_src vss 0
rhold hold_src hold 1k
vsel sel_src vss 0
rsel_lo sel_src sel_lo 1k
rsel_hi sel_src sel_hi 1k
vt0 t0_src vss {vdd*(trim-2*floor(trim/2))}
vt1 t1_src vss {vdd*floor(trim/2)}
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k

xpfd vdd vss ref fb up upb dn dnb pe hold pfd
xpfd_wires vdd vss ref fb up upb dn dnb pe hold pfd_wires
xcp vdd vss en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp
xcp_wires vdd vss en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp_wires

* the ammeter reads the charge that reaches the filter
vsense vctrl filter 0
xlpf filter vss lpf
xlpf_wires filter vss lpf_wires

* the oscillator mirror at the locked band loads vctrl, with vring held where the mirror-fed ring sits at lock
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
xbias vdd vss en i_vco i_mon bias
xbias_wires vdd vss en i_vco i_mon bias_wires
xmon_load i_mon i_mon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmirror vdd vss en filter band0 band1 band2 start hold i_vco vring vco_mirror
xmirror_wires vdd vss en filter band0 band1 band2 start hold i_vco vring vco_mirror_wires
vring vring vss {vring_lock}

.ic v(vctrl)={vlock} v(filter)={vlock} v(xlpf.zero)={vlock}

* Loop bench: the whole clock path on transistors, closing from a preset band with a phase error
.param band=4 ratio=3 trim=1 vinit=0.9 vzero=0.9 thigh=1 tlow=1 hold_level=1 thold=1 tref=40n ref_on=0 tstart=150n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* static controls from the logic, through a real source impedance
ven en_src vss {vdd}
ren en_src en 1k
vb0 b0_src vss {vdd*(band-2*floor(band/2))}
vb1 b1_src vss {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_src vss {vdd*floor(band/4)}
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k
vr0 r0_src vss {vdd*(ratio-2*floor(ratio/2))}
vr1 r1_src vss {vdd*floor(ratio/2)}
rr0 r0_src ratio0 1k
rr1 r1_src ratio1 1k
vt0 t0_src vss {vdd*(trim-2*floor(trim/2))}
vt1 t1_src vss {vdd*floor(trim/2)}
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
* hold taps: mid, then high from thigh and low from tlow (sel_lo wins)
vslo slo_src vss pwl(0 0 {tlow} 0 {tlow+100p} {vdd})
vshi shi_src vss pwl(0 0 {thigh} 0 {thigh+100p} {vdd})
rslo slo_src sel_lo 1k
rshi shi_src sel_hi 1k

* hold drops at thold; start ties the ring's rails until tstart
vhold hold_src vss pulse({vdd*hold_level} 0 {thold} 100p 100p 1 2)
rhold hold_src hold 1k
vst start_src vss pwl(0 {vdd} {tstart} {vdd} {tstart+100p} 0)
rst start_src start 500

* 50 MHz reference with 100 ps edges through the pad's impedance
vref ref_src vss pulse(0 {vdd*ref_on} {tref} 100p 100p 9.9n 20n)
rref ref_src ref 200

xclock vdd vss en en ref band0 band1 band2 ratio0 ratio1 hold sel_lo sel_hi trim0 trim1 start
+ clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 fb_clk pe i_mon asaro_clock
xmon_load i_mon i_mon vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38

* samplers of the four lanes on every phase
xload0 clk_ph0 vdd vss sampler_load
xload1 clk_ph1 vdd vss sampler_load
xload2 clk_ph2 vdd vss sampler_load
xload3 clk_ph3 vdd vss sampler_load
xload4 clk_ph4 vdd vss sampler_load
xload5 clk_ph5 vdd vss sampler_load
xload6 clk_ph6 vdd vss sampler_load
xload7 clk_ph7 vdd vss sampler_load

* the filter starts at the preset control voltage, its large capacitor at vzero
.ic v(xclock.vctrl)={vinit} v(xclock.xlpf.zero)={vzero}

* Power bench: the analog IP in lock at 600 MHz, loaded outputs, the monitor detector converting
.param band=5 ratio=3 trim=1 vinit=0.9 vzero=0.9 hold_level=1 thold=1 tref=40n ref_on=0 tstart=150n

* supply, and a current probe on each part's supply wire
vdd vdd 0 {vdd}
vss vss 0 0
vprobe_ring vdd vdd_ring 0
vprobe_pump vdd vdd_pump 0
vprobe_buffers vdd vdd_buffers 0
vprobe_divider vdd vdd_divider 0
vprobe_monitor vdd vdd_monitor 0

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
* the hold driver at its middle tap
rslo vss sel_lo 1k
rshi vss sel_hi 1k

* hold drops at thold; start ties the ring's rails until tstart
vhold hold_src vss pulse({vdd*hold_level} 0 {thold} 100p 100p 1 2)
rhold hold_src hold 1k
vst start_src vss pwl(0 {vdd} {tstart} {vdd} {tstart+100p} 0)
rst start_src start 500

* 50 MHz reference with 100 ps edges through the pad's impedance
vref ref_src vss pulse(0 {vdd*ref_on} {tref} 100p 100p 9.9n 20n)
rref ref_src ref 200

xip vdd_ring vdd_pump vdd_buffers vdd_divider vdd_monitor vss en en ref band0 band1 band2 ratio0 ratio1 hold
+ sel_lo sel_hi trim0 trim1 start clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 fb_clk pe
+ mon_en mon_sel0 mon_sel1 mon_sel2 mon_sel3 mon_sel4 mon_code0 mon_code1 mon_code2 mon_code3
+ mon_code4 mon_code5 mon_code6 mon_code7 mon_clk mon_cmp asaro_phase_probed

* samplers of the four lanes on every phase, charged through the buffers' probe
xload0 clk_ph0 vdd_buffers vss sampler_load
xload1 clk_ph1 vdd_buffers vss sampler_load
xload2 clk_ph2 vdd_buffers vss sampler_load
xload3 clk_ph3 vdd_buffers vss sampler_load
xload4 clk_ph4 vdd_buffers vss sampler_load
xload5 clk_ph5 vdd_buffers vss sampler_load
xload6 clk_ph6 vdd_buffers vss sampler_load
xload7 clk_ph7 vdd_buffers vss sampler_load

* Monitor controls from the logic's drivers: the spacing reading of phases 0 and 1 (select 8) in
* its binary search, the comparator clock high for one reference cycle in three. The bench writes
* the sources (power_monitor.sp in its run folder), on a 20 ns grid of their own.
ren_mon mon_en_src mon_en 1k
rsel0 sel0_src mon_sel0 1k
rsel1 sel1_src mon_sel1 1k
rsel2 sel2_src mon_sel2 1k
rsel3 sel3_src mon_sel3 1k
rsel4 sel4_src mon_sel4 1k
rcode0 code0_src mon_code0 1k
rcode1 code1_src mon_code1 1k
rcode2 code2_src mon_code2 1k
rcode3 code3_src mon_code3 1k
rcode4 code4_src mon_code4 1k
rcode5 code5_src mon_code5 1k
rcode6 code6_src mon_code6 1k
rcode7 code7_src mon_code7 1k
rmon_clk mon_clk_src mon_clk 1k

* the comparator output into a flip-flop input of the logic
xff_n ff_b mon_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff_p ff_b mon_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the filter starts at the preset control voltage, its large capacitor at vzero
.ic v(xip.xclock.vctrl)={vinit} v(xip.xclock.xlpf.zero)={vzero}

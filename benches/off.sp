* Off bench: the whole analog IP with the bias and ring disabled, the reference still running
.param ratio=3 trim=1

* supplies: the IP's own, and the lanes' for the samplers on its outputs
vdd vdd 0 {vdd}
vdd_lanes vdd_lanes 0 {vdd}
vss vss 0 0

* the logic's outputs in reset, through a real source impedance
ven en_src vss 0
ren en_src en 1k
vring_en ring_en_src vss 0
rring_en ring_en_src ring_en 1k
vst start_src vss 0
rst start_src start 500
vhold hold_src vss {vdd}
rhold hold_src hold 1k
rb0 vss band0 1k
rb1 vss band1 1k
rb2 vss band2 1k
vr0 r0_src vss {vdd*(ratio-2*floor(ratio/2))}
vr1 r1_src vss {vdd*floor(ratio/2)}
rr0 r0_src ratio0 1k
rr1 r1_src ratio1 1k
vt0 t0_src vss {vdd*(trim-2*floor(trim/2))}
vt1 t1_src vss {vdd*floor(trim/2)}
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rslo vss sel_lo 1k
rshi vss sel_hi 1k
rmon_en vss mon_en 1k
rmon_clk vss mon_clk 1k
rsel0 vss mon_sel0 1k
rsel1 vss mon_sel1 1k
rsel2 vss mon_sel2 1k
rsel3 vss mon_sel3 1k
rsel4 vss mon_sel4 1k
rcode0 vss mon_code0 1k
rcode1 vss mon_code1 1k
rcode2 vss mon_code2 1k
rcode3 vss mon_code3 1k
rcode4 vss mon_code4 1k
rcode5 vss mon_code5 1k
rcode6 vss mon_code6 1k
rcode7 vss mon_code7 1k

* 50 MHz reference with 100 ps edges through the pad's impedance, running while the IP is off
vref ref_src vss pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_src ref 200

xip vdd vss en ring_en ref band0 band1 band2 ratio0 ratio1 hold sel_lo sel_hi trim0 trim1 start
+ clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 fb_clk pe
+ mon_en mon_sel0 mon_sel1 mon_sel2 mon_sel3 mon_sel4 mon_code0 mon_code1 mon_code2 mon_code3
+ mon_code4 mon_code5 mon_code6 mon_code7 mon_clk mon_cmp asaro_phase

* samplers of the four lanes on every phase, on the lanes' supply
xload0 clk_ph0 vdd_lanes vss sampler_load
xload1 clk_ph1 vdd_lanes vss sampler_load
xload2 clk_ph2 vdd_lanes vss sampler_load
xload3 clk_ph3 vdd_lanes vss sampler_load
xload4 clk_ph4 vdd_lanes vss sampler_load
xload5 clk_ph5 vdd_lanes vss sampler_load
xload6 clk_ph6 vdd_lanes vss sampler_load
xload7 clk_ph7 vdd_lanes vss sampler_load

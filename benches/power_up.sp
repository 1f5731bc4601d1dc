* Power-up bench: supply ramp, the clock path on transistors and its controls from asaro_ctrl in d_cosim
.param tramp=1u trst=1.2u tclk=20n tfast=1.2u tstep=33p

* supply ramp from 0 V
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* 50 MHz reference through the pad's impedance once the supply is up, and reset from the bench
vref ref_src vss pulse(0 {vdd} {tramp+tclk/2-100p} 200p 200p {tclk/2-200p} {tclk})
rref ref_src ref 200
vrst rst_src vss pwl(0 0 {trst} 0 {trst+200p} {vdd})

aref [ref_src rst_src fb_clk pe] [ref_d rst_d fb_d pe_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

alogic [ref_d rst_d fb_d pe_d] [bias_d ring_d start_d hold_d slo_d shi_d t1_d t0_d b2_d b1_d b0_d r1_d r0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["power_up.vvp"] delay=10p

aout [bias_d ring_d start_d hold_d slo_d shi_d t1_d t0_d b2_d b1_d b0_d r1_d r0_d]
+ [bias_s ring_s start_s hold_s slo_s shi_s t1_s t0_s b2_s b1_s b0_s r1_s r0_s] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* the logic's output cells on the ramped supply
.subckt logic_driver vdd vss in out
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xd_bias vdd vss bias_s en logic_driver
xd_ring vdd vss ring_s ring_en logic_driver
xd_start vdd vss start_s start logic_driver
xd_hold vdd vss hold_s hold logic_driver
xd_slo vdd vss slo_s sel_lo logic_driver
xd_shi vdd vss shi_s sel_hi logic_driver
xd_t1 vdd vss t1_s trim1 logic_driver
xd_t0 vdd vss t0_s trim0 logic_driver
xd_b2 vdd vss b2_s band2 logic_driver
xd_b1 vdd vss b1_s band1 logic_driver
xd_b0 vdd vss b0_s band0 logic_driver
xd_r1 vdd vss r1_s ratio1 logic_driver
xd_r0 vdd vss r0_s ratio0 logic_driver

xclock vdd vss en ring_en ref band0 band1 band2 ratio0 ratio1 hold sel_lo sel_hi trim0 trim1 start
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

* Breakpoints every tstep from tfast, just before start rises, in place of a maximum step, which would
* hold the ramp, the reset and the bias phase to the ring's steps too.
vstep step vss pulse(0 1 {tfast} {tstep} {tstep} 0 {2*tstep})
rstep step vss 1k

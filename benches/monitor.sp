* Monitor bench: detector on the ring and loaded buffers, its controls from the RTL sequencer in d_cosim
.param iring=3.72m ton=2.5u trel={ton+25n} toff=4u stop=4.5u tclk=20n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Ring current from the phases bench's 1:1 PMOS mirror, on from ton to toff. The self-test readings
* are static, so the ring runs only for the spacing readings, which saves most of the run.
iref ref vss pwl(0 0 {ton} 0 {ton+1n} {iring} {toff} {iring} {toff+1n} 0)
xdiode ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=2160 l=1 nf=80 ad=313.2 as=321.0 pd=23.2 ps=82.2
xsource vring ref vdd vdd sky130_fd_pr__pfet_01v8 w=2160 l=1 nf=80 ad=313.2 as=321.0 pd=23.2 ps=82.2
xdec1 vring vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xdec2 vring vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* start-up devices on until trel
vst start_src vss pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
rst start_src start 500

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

* samplers of the four lanes, and the divider's input or its copy, on every output
xload0 clk_ph0 vdd vss sampler_load
xload1 clk_ph1 vdd vss sampler_load
xload2 clk_ph2 vdd vss sampler_load
xload3 clk_ph3 vdd vss sampler_load
xload4 clk_ph4 vdd vss sampler_load
xload5 clk_ph5 vdd vss sampler_load
xload6 clk_ph6 vdd vss sampler_load
xload7 clk_ph7 vdd vss sampler_load
xdummy0 vdd vss clk_ph0 clock_dummy
xdummy1 vdd vss clk_ph1 clock_dummy
xdummy2 vdd vss clk_ph2 clock_dummy
xdummy3 vdd vss clk_ph3 clock_dummy
xdummy4 vdd vss clk_ph4 clock_dummy
xdummy5 vdd vss clk_ph5 clock_dummy
xdummy6 vdd vss clk_ph6 clock_dummy
xdummy7 vdd vss clk_ph7 clock_dummy

* bias block, on since start-up, its oscillator current into a mirror reference
vbias_en bias_src vss {vdd}
rbias_en bias_src bias_en 1k
xbias vdd vss bias_en i_vco i_mon bias
xbias_wires vdd vss bias_en i_vco i_mon bias_wires
xload_vco i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1 nf=2 ad=3.915 as=7.83 pd=27.58 ps=55.16

xmon vdd vss clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7
+ mon_sel0 mon_sel1 mon_sel2 mon_sel3 mon_sel4 mon_code0 mon_code1 mon_code2 mon_code3
+ mon_code4 mon_code5 mon_code6 mon_code7 mon_en i_mon mon_clk mon_cmp monitor_det
xmon_wires vdd vss clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7
+ mon_sel0 mon_sel1 mon_sel2 mon_sel3 mon_sel4 mon_code0 mon_code1 mon_code2 mon_code3
+ mon_code4 mon_code5 mon_code6 mon_code7 mon_en i_mon mon_clk mon_cmp monitor_det_wires

* the comparator output into a flip-flop input of the logic
xff_n ff_b mon_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xff_p ff_b mon_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sequencer clock, rising at half a period and every period after, and reset released at 35 ns
vref ref_src vss pulse(0 {vdd} {tclk/2-100p} 200p 200p {tclk/2-200p} {tclk})
vrst rst_src vss pwl(0 0 35n 0 35.2n {vdd})
aref [ref_src rst_src mon_cmp] [ref_d rst_d cmp_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* the monitor sequencer
alogic [ref_d rst_d cmp_d] [en_d sel4_d sel3_d sel2_d sel1_d sel0_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d mclk_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["monitor.vvp"] delay=10p

* the logic's outputs through its drivers' impedance
aout [en_d sel4_d sel3_d sel2_d sel1_d sel0_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d
+ code0_d mclk_d] [en_s sel4_s sel3_s sel2_s sel1_s sel0_s code7_s code6_s code5_s code4_s code3_s
+ code2_s code1_s code0_s mclk_s] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
ren en_s mon_en 1k
rsel0 sel0_s mon_sel0 1k
rsel1 sel1_s mon_sel1 1k
rsel2 sel2_s mon_sel2 1k
rsel3 sel3_s mon_sel3 1k
rsel4 sel4_s mon_sel4 1k
rcode0 code0_s mon_code0 1k
rcode1 code1_s mon_code1 1k
rcode2 code2_s mon_code2 1k
rcode3 code3_s mon_code3 1k
rcode4 code4_s mon_code4 1k
rcode5 code5_s mon_code5 1k
rcode6 code6_s mon_code6 1k
rcode7 code7_s mon_code7 1k
rclk mclk_s mon_clk 1k

* Breakpoints every 20 ps once the ring runs, in place of a maximum step, which would hold the
* static self-test to 20 ps steps too.
vstep step vss pulse(0 1 {ton} 20p 20p 0 40p)
rstep step vss 1k

* monitor detector testbench: phases at 600 MHz through their drivers' impedance, reference clock, bias block

.param freq=600e6 edge=50p rphase=300 rlogic=2k duty0=0.48 offset1=50 phases=1
.param sel0=0 sel1=0 sel2=0 sel3=0 sel4=0 stop=300n

Vdd vdd 0 {vdd}

* phase 0 with duty0, phase 1 offset1 degrees later with duty0 too, both still when phases=0
* A pulse is high from the middle of its rising edge for its width plus one edge. They start at
* t = 0 because the averaging filter starts at its steady state, which a still input would drain.
* Phases 2 to 7 are held low: they enter none of the readings here, and their edges would
* double the run time.
V0 s0 0 pulse(0 {vdd*phases} 0 {edge} {edge} {duty0/freq - edge} {1/freq})
V1 s1 0 pulse(0 {vdd*phases} {offset1/360/freq} {edge} {edge} {duty0/freq - edge} {1/freq})
V2 s2 0 dc 0
V3 s3 0 dc 0
V4 s4 0 dc 0
V5 s5 0 dc 0
V6 s6 0 dc 0
V7 s7 0 dc 0
R0 s0 clk_ph0 {rphase}
R1 s1 clk_ph1 {rphase}
R2 s2 clk_ph2 {rphase}
R3 s3 clk_ph3 {rphase}
R4 s4 clk_ph4 {rphase}
R5 s5 clk_ph5 {rphase}
R6 s6 clk_ph6 {rphase}
R7 s7 clk_ph7 {rphase}

* reference clock, rising at 10 ns and every 20 ns after
Vclk sclk 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
Rclk sclk clk {rlogic}

* logic levels, the code bits at 255 until the control script starts its search
Ven sen 0 dc {vdd}
Vsel0 ssel0 0 dc {sel0}
Vsel1 ssel1 0 dc {sel1}
Vsel2 ssel2 0 dc {sel2}
Vsel3 ssel3 0 dc {sel3}
Vsel4 ssel4 0 dc {sel4}
Vcode0 scode0 0 dc {vdd}
Vcode1 scode1 0 dc {vdd}
Vcode2 scode2 0 dc {vdd}
Vcode3 scode3 0 dc {vdd}
Vcode4 scode4 0 dc {vdd}
Vcode5 scode5 0 dc {vdd}
Vcode6 scode6 0 dc {vdd}
Vcode7 scode7 0 dc {vdd}
Ren sen en {rlogic}
Rsel0 ssel0 sel0 {rlogic}
Rsel1 ssel1 sel1 {rlogic}
Rsel2 ssel2 sel2 {rlogic}
Rsel3 ssel3 sel3 {rlogic}
Rsel4 ssel4 sel4 {rlogic}
Rcode0 scode0 code0 {rlogic}
Rcode1 scode1 code1 {rlogic}
Rcode2 scode2 code2 {rlogic}
Rcode3 scode3 code3 {rlogic}
Rcode4 scode4 code4 {rlogic}
Rcode5 scode5 code5 {rlogic}
Rcode6 scode6 code6 {rlogic}
Rcode7 scode7 code7 {rlogic}

Xdet vdd 0 clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 sel0 sel1 sel2 sel3 sel4
+ code0 code1 code2 code3 code4 code5 code6 code7 en i_mon clk cmp monitor_det
Xdet_wires vdd 0 clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7 sel0 sel1 sel2 sel3 sel4
+ code0 code1 code2 code3 code4 code5 code6 code7 en i_mon clk cmp monitor_det_wires

* bias block, enabled with the monitor, its oscillator current into a mirror reference
Xbias vdd 0 en i_vco i_mon bias
Xbias_wires vdd 0 en i_vco i_mon bias_wires
XLOAD_VCO i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1 nf=2 ad=3.915 as=7.83 pd=27.58 ps=55.16

* the comparator output into a flip-flop input of the logic
XFF_N ff_b cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFF_P ff_b cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.tran 0.1n {stop}

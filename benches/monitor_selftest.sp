* monitor self-test testbench: detector and bias block under the sequencer's search timing, phases held low

.param sel0=0 sel1=0 sel2=0 sel3=0 sel4=1 stop=600n
.param rphase=300 rlogic=500 edge=100p
* first comparator clock: the code is set at t0, the clock rises 20 ns later for 20 ns, and the
* decision is read 60 ns after t0, when the next code is set
.param t0=10n

Vdd vdd 0 {vdd}

* every phase held low: neither self-test reading takes one
V0 s0 0 dc 0
V1 s1 0 dc 0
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

* comparator clock, one 20 ns cycle high in every three of the 50 MHz reference
Vclk sclk 0 pulse(0 {vdd} {t0 + 20n} {edge} {edge} {20n - edge} 60n)
Rclk sclk clk {rlogic}

* logic levels; the code bits start at 255, where the sequencer holds them while the average settles,
* and the control script moves each bit with a 100 ps edge
Ven sen 0 dc {vdd}
Vsel0 ssel0 0 dc {sel0}
Vsel1 ssel1 0 dc {sel1}
Vsel2 ssel2 0 dc {sel2}
Vsel3 ssel3 0 dc {sel3}
Vsel4 ssel4 0 dc {sel4}
Vcode0 scode0 0 pulse({vdd} {vdd} 1 {edge} {edge} 1 2)
Vcode1 scode1 0 pulse({vdd} {vdd} 1 {edge} {edge} 1 2)
Vcode2 scode2 0 pulse({vdd} {vdd} 1 {edge} {edge} 1 2)
Vcode3 scode3 0 pulse({vdd} {vdd} 1 {edge} {edge} 1 2)
Vcode4 scode4 0 pulse({vdd} {vdd} 1 {edge} {edge} 1 2)
Vcode5 scode5 0 pulse({vdd} {vdd} 1 {edge} {edge} 1 2)
Vcode6 scode6 0 pulse({vdd} {vdd} 1 {edge} {edge} 1 2)
Vcode7 scode7 0 pulse({vdd} {vdd} 1 {edge} {edge} 1 2)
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

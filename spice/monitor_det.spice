* Monitor detector: phase XOR, averaging filter, code ladder and clocked comparator

.subckt monitor_det vdd vss clk_ph0 clk_ph1 clk_ph2 clk_ph3 clk_ph4 clk_ph5 clk_ph6 clk_ph7
+ sel0 sel1 sel2 sel3 sel4 code0 code1 code2 code3 code4 code5 code6 code7 en i_mon clk cmp

* control inputs
Xen_b en en_b vdd vss monitor_inv
Xsel0_b sel0 sel0_b vdd vss monitor_inv
Xsel1_b sel1 sel1_b vdd vss monitor_inv
Xsel2_b sel2 sel2_b vdd vss monitor_inv
Xsel3_b sel3 sel3_b vdd vss monitor_inv
Xsel4_b sel4 sel4_b vdd vss monitor_inv

* one-hot phase index from sel[2:0]
Xd0 sel0 sel1 sel2 d0 vdd vss monitor_nor3
Xd1 sel0_b sel1 sel2 d1 vdd vss monitor_nor3
Xd2 sel0 sel1_b sel2 d2 vdd vss monitor_nor3
Xd3 sel0_b sel1_b sel2 d3 vdd vss monitor_nor3
Xd4 sel0 sel1 sel2_b d4 vdd vss monitor_nor3
Xd5 sel0_b sel1 sel2_b d5 vdd vss monitor_nor3
Xd6 sel0 sel1_b sel2_b d6 vdd vss monitor_nor3
Xd7 sel0_b sel1_b sel2_b d7 vdd vss monitor_nor3

* readings: first input for 0 to 15, second input for 8 to 15, full-scale self-test at 17
Xgroup_a en_b sel4 group_a vdd vss monitor_nor2
Xgroup_b en_b sel4 sel3_b group_b vdd vss monitor_nor3
Xfull_hi en_b sel4_b sel3 full_hi vdd vss monitor_nor3
Xfull_lo sel2 sel1 sel0_b full_lo vdd vss monitor_nor3
Xfull_b full_hi full_lo full_b vdd vss monitor_nand2
Xfull full_b full vdd vss monitor_inv

* first XOR input, phase k
* Every phase drives one gate here and one in the second selector, so all eight see the same load.
Xsa0 clk_ph0 d0 group_a na0 vdd vss monitor_nand3
Xsa1 clk_ph1 d1 group_a na1 vdd vss monitor_nand3
Xsa2 clk_ph2 d2 group_a na2 vdd vss monitor_nand3
Xsa3 clk_ph3 d3 group_a na3 vdd vss monitor_nand3
Xsa4 clk_ph4 d4 group_a na4 vdd vss monitor_nand3
Xsa5 clk_ph5 d5 group_a na5 vdd vss monitor_nand3
Xsa6 clk_ph6 d6 group_a na6 vdd vss monitor_nand3
Xsa7 clk_ph7 d7 group_a na7 vdd vss monitor_nand3
Xsa_lo na0 na1 na2 na3 xa0 vdd vss monitor_nand4
Xsa_hi na4 na5 na6 na7 xa1 vdd vss monitor_nand4
Xsa_or xa0 xa1 full sa vdd vss monitor_nor3
Xsa_t sa ta vdd vss monitor_inv
Xsa sa a vdd vss monitor_inv_fast
Xsa_b ta a_b vdd vss monitor_inv_fast
Xsa_keep a a_b vdd vss monitor_keeper

* second XOR input, phase k+1 for reading 8+k
* Each gate here sits at the same position of its NAND4 and NOR3 as the first selector's gate for
* phase k, so both XOR inputs of a reading take the same path. Grouped by phase index, b lagged a
* wherever phase k+1 sat lower in its stack than phase k.
Xsb0 clk_ph1 d0 group_b nb0 vdd vss monitor_nand3
Xsb1 clk_ph2 d1 group_b nb1 vdd vss monitor_nand3
Xsb2 clk_ph3 d2 group_b nb2 vdd vss monitor_nand3
Xsb3 clk_ph4 d3 group_b nb3 vdd vss monitor_nand3
Xsb4 clk_ph5 d4 group_b nb4 vdd vss monitor_nand3
Xsb5 clk_ph6 d5 group_b nb5 vdd vss monitor_nand3
Xsb6 clk_ph7 d6 group_b nb6 vdd vss monitor_nand3
Xsb7 clk_ph0 d7 group_b nb7 vdd vss monitor_nand3
Xsb_lo nb0 nb1 nb2 nb3 xb0 vdd vss monitor_nand4
Xsb_hi nb4 nb5 nb6 nb7 xb1 vdd vss monitor_nand4
Xsb_or xb0 xb1 vss sb vdd vss monitor_nor3
Xsb_t sb tb vdd vss monitor_inv
Xsb sb b vdd vss monitor_inv_fast
Xsb_b tb b_b vdd vss monitor_inv_fast
Xsb_keep b b_b vdd vss monitor_keeper

* XOR and filter driver
* A 45 deg pulse is 208 ps at 600 MHz, not much longer than these edges at ss, so each stage is sized
* for equal rise and fall. The XOR rises through two PMOS in series, and its inverter has a low
* threshold to meet that slower edge early. A smaller XOR into four drivers shortened every pulse.
Xxor a b a_b b_b xor vdd vss monitor_aoi22
Xxor_b xor xor_b vdd vss monitor_inv_xor
Xdrive_a xor_b drive vdd vss monitor_inv_drive
Xdrive_b xor_b drive vdd vss monitor_inv_drive

* averaging filter with a pedestal: the XOR average at avg is 0.321 of vdd over 0.036 of vdd
* The ladder's tap spans 0 to 0.4 of vdd. The pedestal puts the zero self-test near code 23 and the
* 16:8 divide puts full scale near code 229, so the comparator's offset from mismatch moves both
* readings inside the ladder in either direction, and the self-test's codes take it out of every reading.
* Units 13 to 16 of the divide and the pedestal chain are written at the end of this subcircuit.
XRf1 drive f1 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf2 f1 f2 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf3 f2 f3 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf4 f3 f4 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf5 f4 f5 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf6 f5 f6 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf7 f6 f7 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf8 f7 f8 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf9 f8 f9 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf10 f9 f10 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf11 f10 f11 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf12 f11 f12 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRg1 avg g1 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRg2 g1 g2 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRg3 g2 g3 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRg4 g3 g4 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRg5 g4 g5 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRg6 g5 g6 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRg7 g6 g7 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRg8 g7 vss vss sky130_fd_pr__res_high_po w=1 l=29.6
XCf avg vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1 $ 0.59 pF on 51 kOhm: time constant near 30 ns, well inside the 48-cycle settling

* code drivers
Xcode0_b code0 en code0_b vdd vss monitor_nand2
Xcode1_b code1 en code1_b vdd vss monitor_nand2
Xcode2_b code2 en code2_b vdd vss monitor_nand2
Xcode3_b code3 en code3_b vdd vss monitor_nand2
Xcode4_b code4 en code4_b vdd vss monitor_nand2
Xcode5_b code5 en code5_b vdd vss monitor_nand2
Xcode6_b code6 en code6_b vdd vss monitor_nand2
Xcode7_b code7 en code7_b vdd vss monitor_nand2
* Leg k weighs 2^k in the tap, so its driver's resistance must shrink with it: the top three
* bits repeat the driver 2, 4 and 8 times, which keeps each bit's error near half an LSB.
Xleg0 code0_b leg0 vdd vss monitor_inv_drive
Xleg1 code1_b leg1 vdd vss monitor_inv_drive
Xleg2 code2_b leg2 vdd vss monitor_inv_drive
Xleg3 code3_b leg3 vdd vss monitor_inv_drive
Xleg4 code4_b leg4 vdd vss monitor_inv_drive
Xleg5a code5_b leg5 vdd vss monitor_inv_drive
Xleg5b code5_b leg5 vdd vss monitor_inv_drive
Xleg6a code6_b leg6 vdd vss monitor_inv_drive
Xleg6b code6_b leg6 vdd vss monitor_inv_drive
Xleg6c code6_b leg6 vdd vss monitor_inv_drive
Xleg6d code6_b leg6 vdd vss monitor_inv_drive
Xleg7a code7_b leg7 vdd vss monitor_inv_drive
Xleg7b code7_b leg7 vdd vss monitor_inv_drive
Xleg7c code7_b leg7 vdd vss monitor_inv_drive
Xleg7d code7_b leg7 vdd vss monitor_inv_drive
Xleg7e code7_b leg7 vdd vss monitor_inv_drive
Xleg7f code7_b leg7 vdd vss monitor_inv_drive
Xleg7g code7_b leg7 vdd vss monitor_inv_drive
Xleg7h code7_b leg7 vdd vss monitor_inv_drive

* R-2R ladder of 10 kOhm units, tap code/256 of vdd at n7
* We chose R-2R over a 256-tap string for its 25 units and constant 10 kOhm output, which the
* comparator's input pair settles against within a clock cycle, where a string needs a 256-way switch tree.
XRl0a leg0 l0 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl0b l0 n0 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl1a leg1 l1 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl1b l1 n1 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl2a leg2 l2 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl2b l2 n2 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl3a leg3 l3 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl3b l3 n3 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl4a leg4 l4 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl4b l4 n4 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl5a leg5 l5 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl5b l5 n5 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl6a leg6 l6 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl6b l6 n6 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl7a leg7 l7 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRl7b l7 n7 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRs0 n0 n1 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRs1 n1 n2 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRs2 n2 n3 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRs3 n3 n4 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRs4 n4 n5 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRs5 n5 n6 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRs6 n6 n7 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRt0a n0 t0 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRt0b t0 term vss sky130_fd_pr__res_high_po w=1 l=29.6
Xterm term vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as a driver's pull-down

* tap divider, also 0.4
XRd1 n7 d1m vss sky130_fd_pr__res_high_po w=1 l=29.6
XRd2 d1m tap vss sky130_fd_pr__res_high_po w=1 l=29.6
XRd3 tap d3m vss sky130_fd_pr__res_high_po w=1 l=29.6
XRd4 d3m vss vss sky130_fd_pr__res_high_po w=1 l=29.6

* bias from i_mon, switched off with en
Xswitch vsw en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiode i_mon i_mon vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xtail1 tail i_mon vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xtail2 tail i_mon vsw vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* preamplifier, 20 uA
* The inputs sit between 0 and 0.4 of vdd, so the pair is PMOS and the loads are resistors, which
* keep its drains low enough at the bottom of the range.
* Each move of the tap moves the tail, and the pair's gate charge then shifts the average, so the
* pair is kept at 8 um2 and the logic holds the code at 255 while the average settles.
* The pair is low-threshold so that the tail stays clear of vdd at the top of the range, where a
* standard pair left the tail source in triode and the gain near 1.4 at ss. Its well is at vdd,
* not at the tail: the body effect then raises its threshold most at the bottom of the range,
* where a low-threshold pair in its own well sat at the edge of triode at ff and 125 C.
Xpre1 o1 avg tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xpre2 o2 tap tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRo1a o1 o1a vss sky130_fd_pr__res_high_po w=1 l=29.6
XRo1b o1a o1b vss sky130_fd_pr__res_high_po w=1 l=29.6
XRo1c o1b vss vss sky130_fd_pr__res_high_po w=1 l=29.6
XRo2a o2 o2a vss sky130_fd_pr__res_high_po w=1 l=29.6
XRo2b o2a o2b vss sky130_fd_pr__res_high_po w=1 l=29.6
XRo2c o2b vss vss sky130_fd_pr__res_high_po w=1 l=29.6

* clocked comparator, evaluating while clk is high
* Keep the input pair small. Node s floats down during reset and steps to vdd at each evaluation,
* and with a 4/0.5 pair that step kicked o1 and o2 by 0.34 V, which reached the tap (far less
* capacitance than avg) and made the latch misjudge up to 37 mV.
Xclock_b clk en clock_b vdd vss monitor_nand2
Xlt s clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl1 x1 o1 s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2 x2 o2 s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl3 q1 q2 x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl4 q2 q1 x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl5 q1 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl6 q2 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr1 x1 clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2 x2 clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3 q1 clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr4 q2 clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold until the next evaluation, cleared while en is low
* The latch outputs swing against q1 or q2 depending on the held state, so an inverter on each
* keeps that Miller charge off the comparator, where it acted as memory of the last decision.
Xsense1 q1 s1_b vdd vss monitor_inv
Xsense2 q2 s2_b vdd vss monitor_inv
Xhold s1_b held_b vdd held vdd vss monitor_nand3
Xhold_b s2_b held en held_b vdd vss monitor_nand3
Xout held_b cmp vdd vss monitor_inv
Xout_twin held twin vdd vss monitor_inv

* divide units 13 to 16 and the pedestal, last in the subcircuit so that every earlier device keeps
* the kit's mismatch draw of a given seed, as in the runs before the pedestal
XRf13 f12 f13 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf14 f13 f14 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf15 f14 f15 vss sky130_fd_pr__res_high_po w=1 l=29.6
XRf16 f15 avg vss sky130_fd_pr__res_high_po w=1 l=29.6
* pedestal from vdd while en is high, off with it: 14 segments of about 100 kOhm, 1.4 MOhm against the
* 51 kOhm of the divide. It is res_high_po like the divide, so its share moves only with the narrow
* segments' end resistance, and the self-test measures it in every run.
Xped en_b ped vdd vss monitor_inv
XRp1 ped p1 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp2 p1 p2 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp3 p2 p3 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp4 p3 p4 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp5 p4 p5 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp6 p5 p6 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp7 p6 p7 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp8 p7 p8 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp9 p8 p9 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp10 p9 p10 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp11 p10 p11 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp12 p11 p12 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp13 p12 p13 vss sky130_fd_pr__res_high_po w=0.35 l=103.6
XRp14 p13 avg vss sky130_fd_pr__res_high_po w=0.35 l=103.6
.ends monitor_det

.subckt monitor_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends monitor_inv

.subckt monitor_inv_fast a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends monitor_inv_fast

* cross-coupled pair at half the forward strength
.subckt monitor_keeper a b vdd vss
XNa b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends monitor_keeper

.subckt monitor_inv_xor a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends monitor_inv_xor

* pull-up and pull-down well below the 10 kOhm units they drive
.subckt monitor_inv_drive a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends monitor_inv_drive

.subckt monitor_nand2 a b y vdd vss
XNA y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends monitor_nand2

* input a is the fast one, next to the output
.subckt monitor_nand3 a b c y vdd vss
XNA y a m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends monitor_nand3

.subckt monitor_nand4 a b c d y vdd vss
XNA y a m1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNC m2 c m3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XND m3 d vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends monitor_nand4

.subckt monitor_nor2 a b y vdd vss
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends monitor_nor2

* input a is the fast one, next to the output
.subckt monitor_nor3 a b c y vdd vss
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPC m2 c vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XPB m1 b m2 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XPA y a m1 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends monitor_nor3

* y = not (a and b or c and d)
.subckt monitor_aoi22 a b c d y vdd vss
XNA y a m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNB m1 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNC y c m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XND m2 d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA p a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB p b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC y c p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD y d p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends monitor_aoi22

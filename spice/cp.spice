* Current-steering charge pump with replica buffer, trim and hold driver

.subckt cp vdd vss en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1

* control inverters
Xhb_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhb_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt0b_n t0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt0b_p t0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt1b_n t1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1b_p t1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap select, sel_lo wins over sel_hi
Xlob_n lob sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlob_p lob sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhib_p1 hib sel_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhib_p2 hib lob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhib_n1 hib sel_hi hibx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhib_n2 hibx lob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhi_n hi hib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhi_p hi hib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmid_p1 midx sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmid_p2 mid sel_hi midx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmid_n1 mid sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmid_n2 mid sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmidb_n midb mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmidb_p midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold ladder, 18 equal units with taps at 5, 9 and 13
Xl01 vss l01 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl02 l01 l02 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl03 l02 l03 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl04 l03 l04 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl05 l04 tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl06 tap_lo l06 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl07 l06 l07 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl08 l07 l08 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl09 l08 tap_mid vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl10 tap_mid l10 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl11 l10 l11 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl12 l11 l12 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl13 l12 tap_hi vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl14 tap_hi l14 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl15 l14 l15 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl16 l15 l16 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl17 l16 l17 vss sky130_fd_pr__res_high_po w=0.35 l=20
Xl18 l17 vdd vss sky130_fd_pr__res_high_po w=0.35 l=20

* tap switches
Xslo_n vtap sel_lo tap_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslo_p vtap lob tap_lo vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsmid_n vtap mid tap_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsmid_p vtap midb tap_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xshi_n vtap hi tap_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshi_p vtap hib tap_hi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* amplifier tail bias
Xbt_p vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrbt1 vbt rbt1 vss sky130_fd_pr__res_high_po w=0.35 l=40
Xrbt2 rbt1 rbt2 vss sky130_fd_pr__res_high_po w=0.35 l=40
Xrbt3 rbt2 rbt3 vss sky130_fd_pr__res_high_po w=0.35 l=40
Xrbt4 rbt3 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* reference divider, a fifth of vdd
Xrd1 vss vref vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd2 vref rd2 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd5 rd4 vdd vss sky130_fd_pr__res_high_po w=0.35 l=50

* reference amplifier forces vref across two filter resistors
Xa1t a1s vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1a a1d vref a1s vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1b a1o rref a1s vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1c a1d a1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow long loads bring the diode near the output level
Xa1d a1o a1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr_n vbp0 a1o rref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low threshold keeps its gate inside the amplifier's swing
Xrr1 rref rr1 vss sky130_fd_pr__res_high_po w=1.41 l=37.9
Xrr2 rr1 vss vss sky130_fd_pr__res_high_po w=1.41 l=37.9

* reference mirror and trim legs, equal units of 5 uA
Xp0_0 vbp0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide units keep vbp0 high enough for the reference device
Xp0_1 vbp0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xp0_2 vbp0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xp0_3 vbp0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtf_0 tf0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtf_s0 vbnc vss tf0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, matches the trim switches
Xtf_1 tf1 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtf_s1 vbnc vss tf1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtf_2 tf2 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtf_s2 vbnc vss tf2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt0_0 tt0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt0_s0 vbnc t0b tt0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt1_0 tt10 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt1_s0 vbnc t1b tt10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xt1_1 tt11 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt1_s1 vbnc t1b tt11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink bias, low-voltage cascode set by the resistor drop
Xrbn vbnc vbn vss sky130_fd_pr__res_high_po w=1.41 l=31 ; 0.15 V across each source device leaves the cascode room at 1.3 V and ss
Xcn0 vbn vbnc xn0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn0 xn0 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* source bias
Xcn2 vbpc vbnc xn2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2 xn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrbp vbp vbpc vss sky130_fd_pr__res_high_po w=1.41 l=31
Xcp2 vbp vbpc xp2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xp2 xp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* hold turns the pump off at its bias
Xoffn vbn hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp vbp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up source and steering
Xp1_0 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; twice the bias stack
Xp1_1 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xcp1_0 psrc vbpc xp1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcp1_1 psrc vbpc xp1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsup vctrl upb psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsui vrep up psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* down sink and steering
Xn1_0 xn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; twice the bias stack
Xn1_1 xn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcn1_0 nsnk vbnc xn1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcn1_1 nsnk vbnc xn1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsdn vctrl dn nsnk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsdi vrep dnb nsnk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica buffer holds the idle branches at vctrl
Xa2t a2s vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa2a a2d vctrl a2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa2b vrep vrep a2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa2c a2d a2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2d vrep a2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF takes the pulses that the buffer's small tail cannot

* hold amplifier, first stage
Xh0 h0 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh1 hs vbt h0 vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xha hd vctrl hs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhb h1 vtap hs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhc hd hd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhd h1 hd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhoff h1 holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold amplifier, output stage
Xh2 vctrl h1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xh4 h4 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xh3 vctrl vbp0 h4 vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; about 200 uA, the filter current from 0 V to the high tap
* The compensation capacitor is switched off vctrl outside hold, so it does not add to C2 in lock
Xcc_n hc hold vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcc_p hc holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcc h1 hc sky130_fd_pr__cap_mim_m3_1 w=17 l=17

.ends cp

* Current-steering charge pump with replica buffer, trim, hold driver and its bandgap taps

.subckt cp vdd vss en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1

* control inverters
Xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhb_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhb_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* the hold driver runs only with hold and en both high
Xdvb_p1 driveb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdvb_p2 driveb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdvb_n1 driveb hold dvbx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdvb_n2 dvbx en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdv_n drive driveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdv_p drive driveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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

* tap reference, a current-mode bandgap: each branch carries vbe/R1 plus the pnp pair's difference over R0
* The taps are a string of the same resistor, so the resistor's corner and temperature drop out of the ratio.
Xbgm_d bgg bgg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbgm_a bga bgg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbgm_b bgb bgg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbgm_t tap_hi bgg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbgq_a vss vss bga sky130_fd_pr__pnp_05v5_W3p40L3p40
Xbgq_b1 vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
Xbgq_b2 vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
Xbgq_b3 vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
Xbgq_b4 vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
Xbgq_b5 vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
Xbgq_b6 vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
Xbgq_b7 vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40
Xbgq_b8 vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1 beside each junction, R0 in series with the eight
Xbra01 bga ra1 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra02 ra1 ra2 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra03 ra2 ra3 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra04 ra3 ra4 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra05 ra4 ra5 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra06 ra5 ra6 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra07 ra6 ra7 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra08 ra7 ra8 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra09 ra8 ra9 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra10 ra9 ra10 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra11 ra10 ra11 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra12 ra11 ra12 vss sky130_fd_pr__res_high_po w=1 l=80
Xbra13 ra12 vss vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb01 bgb rb1 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb02 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb03 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb04 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb05 rb4 rb5 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb06 rb5 rb6 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb07 rb6 rb7 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb08 rb7 rb8 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb09 rb8 rb9 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb10 rb9 rb10 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=1 l=80
Xbrb13 rb12 vss vss sky130_fd_pr__res_high_po w=1 l=80
Xbr0 bgb bge vss sky130_fd_pr__res_high_po w=1 l=104

* tap string, 13 units from 1.3 V with taps at 5 and 9
Xts01 tap_hi ts1 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts02 ts1 ts2 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts03 ts2 ts3 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts04 ts3 tap_mid vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts05 tap_mid ts5 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts06 ts5 ts6 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts07 ts6 ts7 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts08 ts7 tap_lo vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts09 tap_lo ts9 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts10 ts9 ts10 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts11 ts10 ts11 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts12 ts11 ts12 vss sky130_fd_pr__res_high_po w=1 l=85.1
Xts13 ts12 vss vss sky130_fd_pr__res_high_po w=1 l=85.1

* bandgap amplifier: a PMOS pair whose load matches the second stage's gate, so it has little systematic offset
Xbga_t bgs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbga_a bgd bga bgs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbga_b bgo bgb bgs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbga_c bgd bgd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbga_d bgo bgd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbga_o bgg bgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbgc bgo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bandgap start-up lifts the amplifier's output while bga sits near ground
Xbgs_p1 bgu enb bgux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbgs_p2 bgux enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbgs_n bgu bga vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbgs_g vdd bgu bgo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bandgap off with en low
Xbgo_g bgg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbgo_o bgo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbgo_u bgu enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
Xrbt4 rbt3 rbt4 vss sky130_fd_pr__res_high_po w=0.35 l=40
Xbt_en rbt4 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbt_off vbt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbtn_p vbnt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbtn_n vbnt vbnt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference divider, a fifth of vdd
Xrd1 vss vref vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd2 vref rd2 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrd_en rd5 enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; long against leakage when hot, wide so its drop stays near 0.2% of the divider

* reference amplifier forces vref across two filter resistors
Xa1t a1s vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1a a1d vref a1s vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1b a1o rref a1s vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa1c a1d a1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow long loads bring the diode near the output level
Xa1d a1o a1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr_n vbp0 a1o rref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low threshold keeps its gate inside the amplifier's swing
Xrr1 rref rr1 vss sky130_fd_pr__res_high_po w=1.41 l=37.9
Xrr2 rr1 vss vss sky130_fd_pr__res_high_po w=1.41 l=37.9
Xa1_off a1o enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp0_off vbp0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* hold or en low turns the pump off at its bias
Xoffn vbn hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp vbp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoffn_en vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp_en vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* The PMOS pair covers the low taps and the NMOS pair the high tap, and both drive vrep.
Xa2t a2s vbt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xa2a a2d vctrl a2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa2b vrep vrep a2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa2c a2d a2d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa2d vrep a2d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xa3t a3s vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa3a a3d vctrl a3s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa3b vrep vrep a3s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xa3c a3d a3d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; low threshold leaves the NMOS pair in saturation at the high tap
Xa3d vrep a3d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF takes the pulses that the buffer's small tail cannot

* hold amplifier, first stage, PMOS pair
Xh0 h0 driveb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh1 hs vbt h0 vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xha hd vctrl hs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhb h1 vtap hs vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhc hd hd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhd h1 hd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhoff h1 driveb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold amplifier, first stage, NMOS pair for the high tap
* Both drains are folded through PMOS mirrors, because h1 sits below the pair's sources when hot.
Xhn0 hn0 drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhn1 hns vbnt hn0 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhna hpa vctrl hns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhnb hpb vtap hns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhpa hpa hpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhpa_o h1 hpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhpb hpb hpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhpb_o hd hpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold amplifier, output stage
Xh2 vctrl h1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xh4 h4 driveb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xh3 vctrl vbp0 h4 vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; about 200 uA, the filter current from 0 V to the high tap
* The compensation capacitor is switched off vctrl outside hold, so it does not add to C2 in lock
Xcc_n hc drive vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcc_p hc driveb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcc h1 hc sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* en low grounds vctrl
Xgnd vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cp

* Oscillator current: filtered band current plus a fine V-to-I, both fed into the ring's supply
.subckt vco_mirror vdd vss en vctrl band0 band1 band2 start hold i_vco vring

* enable
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the output switch's 2.5 pF
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band reference from the bias current
xpref i_vco i_vco vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1 nf=2 ad=3.91 as=7.83 pd=0.58 ps=28.2 ; 50 uA at about 0.25 V overdrive, long for flicker

* Band bias low-pass in the tens of kilohertz with the sources' gate capacitance. In calibration
* (start or hold high) the bypass ties vbias to the reference diode and the filter's capacitors are
* set apart, so a band switch settles with the sources' gates alone on the diode. The capacitors still
* follow the diode through the resistor, so nothing steps when they return as hold falls.
xrlp i_vco vfilt vss sky130_fd_pr__res_high_po w=0.35 l=270 ; about 250 kOhm
xclp1 vfilt vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 8 pF with the three below
xclp2 vfilt vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xclp3 vfilt vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xclp4 vfilt vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfltn vfilt bypass_b vbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfltp vfilt bypass vbias vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The bypass stays closed for the delay below after start falls. Releasing start drops vring as the
* ring leaves its start mode, and through the band sources' drain overlap that step would otherwise
* pull vbias low, to recover over the filter's microseconds (design notes, vco_mirror).
xrdelay start start_rc vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 140 kOhm
xcdelay start_rc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, 70 ns with the resistor, by hand

* bypass_b = not (en and (start_rc or hold))
xbgn_en bypass_b en bg_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbgn_st bg_n start_rc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbgn_hd bg_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbgp_en bypass_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbgp_st bg_p start_rc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbgp_hd bypass_b hold bg_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbyp_on_n bypass bypass_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyp_on_p bypass bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypn i_vco bypass vbias vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; wide against the band sources' gate capacitance, which is several times the filter's; the reference diode then sets the recovery after a band switch
xbypp i_vco bypass_b vbias vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* off: band sources to vdd
xboff vbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band current sources at the reference's density, 50 uA per 27 um
xbase vring vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1566 l=1 nf=58 ad=232.9 as=239.1 pd=59.8 ps=103.5 ; base 58 units of the reference, always on; with the step below it puts band 0 at the window's low end under 450 MHz at ff on the extracted core, and keeps the ring above its latch current
xsrc0 s0 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=337.5 l=1 nf=25 ad=48.9 as=57.1 pd=7.25 ps=119.8 ; 12.5 units a band step in 13.5 um fingers, so that band 7 at the window's high end reaches 600 MHz at ss on the extracted core
xsrc1 s1 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=675 l=1 nf=25 ad=97.9 as=106.1 pd=7.25 ps=122.2
xsrc2 s2 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1350 l=1 nf=50 ad=195.8 as=203.9 pd=14.5 ps=129.3

* band switches
xsw0 vring band0b s0 vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=1.74 ps=30.9 ; scaled with the band step from switches that dropped under 60 mV; the drop was not rerun
xsw1 vring band1b s1 vdd sky130_fd_pr__pfet_01v8 w=91 l=0.15 nf=13 ad=13.2 as=17.6 pd=3.77 ps=35.3
xsw2 vring band2b s2 vdd sky130_fd_pr__pfet_01v8 w=175 l=0.15 nf=25 ad=25.4 as=29.6 pd=7.25 ps=37.6
xinv0n band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv0p band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv1n band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv2n band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2p band2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fine V-to-I: a native follower from vctrl drives the degeneration resistor into a low-threshold
* diode, so the current stays linear down to the window's 0.5 V end, then folds up to the supply
xfon fine_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 ; off switch, a few mV at the follower's drain
xfollow fine_d vctrl fine_s vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 ; vgs near zero at 50 uA
xrfine fine_s fine_n vss sky130_fd_pr__res_high_po w=1 l=21 ; 7.5 kOhm sets the oscillator gain
xndiode fine_n fine_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xnmir fine_p fine_n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=10.2 ; twice the diode
xpdiode fine_p fine_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.2

* off: the fine mirror's gates to their rails
xfoffn fine_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoffp fine_p en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror gate filter with the output's own gate capacitance
xrgate fine_p fine_g vss sky130_fd_pr__res_high_po w=1 l=2.5 ; about 1 kOhm, with the output's gate a pole above the plan's 40 MHz
* The output is a low-threshold device, which leaks up to 0.5 mA with its gate at vdd when hot, so
* a standard-threshold switch in its source turns it off and lifts its gate above its source.
xpsw fine_vs en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.25 nf=120 ad=174 as=348 pd=12.2 ps=24.58 ; sized to give back what it costs at the high tap at ss
xpout vring fine_g fine_vs vdd sky130_fd_pr__pfet_01v8_lvt w=840 l=0.35 nf=70 ad=121.8 as=127.9 pd=20.3 ps=63.3 ; 35 times the diode; the pump trim takes up the gain's spread over corners

* The fine V-to-I's offset, the two gate-source drops below vctrl, falls by 50 to 130 mV from -40 to
* 125 C, which would add up to 0.7 mA to the ring at every band and tap when hot. A sink that rises
* with temperature takes that back at the diode. It is a beta multiplier, whose current goes as
* 1/(mu R^2), less a share of the band reference that matches it when cold (below), so that the
* sink does not move the fine path's knee when cold.
xqp1 qp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xqp2 qn qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xqn1 qn qn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqn2a qp qn qsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqn2b qp qn qsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqn2c qp qn qsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqn2d qp qn qsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqr qsrc vss vss sky130_fd_pr__res_high_po w=1 l=36 ; about 12 kOhm, 10 uA at tt

* start-up of the sink: while qn is low, qs is high and pulls qp toward qn
xqs1 qs en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqs2 qs qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqs3 qp qs qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink gate low-pass near 160 kHz, so the beta multiplier's noise, which the fine mirror
* multiplies by 40 into vring, stays below the loop's bandwidth where the loop removes it
xqrf qn qn_f vss sky130_fd_pr__res_high_po w=0.35 l=270 ; about 250 kOhm
xqcf1 qn_f vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 4 pF with the next
xqcf2 qn_f vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xqsink fine_n qn_f vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=7.04 ps=7.04 ; 0.8 of a unit, for the cold share below
xqcold fine_n vbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.66 l=1 nf=1 ad=0.771 as=0.771 pd=5.9 ps=5.9 ; the sink's cold current, from the filtered band bias

* off: the sink's nodes to their rails, and the ring's supply low
xqoffp qp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqoffn qn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqoffs qs en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xroff vring en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply decoupling of the ring node, pole near 100 MHz with the ring's 400 Ohm
xdec1 vring vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xdec2 vring vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends

* Bootstrap ring core with inherent non-overlapping pump clocks, four pseudo-differential stages
.subckt ring_core vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* Start is released through a 3 ns low-pass, because an abrupt release at ff and -40 C can drop the
* ring into its common-mode latch, with both outputs of every stage equal
xrstart start start_slow vss sky130_fd_pr__res_high_po w=0.35 l=15 ; 14 kOhm
xcstart start_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF

* release, inverted once for every keeper
xstartn startb start_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstartp startb start_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Stage k inverts the complement of stage k-1, so ph(k) runs k*45 degrees after ph0. Each inverter's
* pumps are clocked by its complementary input, which is what keeps the two pump switches apart.
xa0 vdd vss vring ph3 ph7 ph0 vcp_a0 vcn_a0 ring_inverter
xb0 vdd vss vring ph7 ph3 ph4 vcp_b0 vcn_b0 ring_inverter
xka0 vdd vss vring start_slow startb ph4 ph0 vcp_a0 vcn_a0 ring_keeper
xkb0 vdd vss vring start_slow startb ph0 ph4 vcp_b0 vcn_b0 ring_keeper

xa1 vdd vss vring ph4 ph0 ph1 vcp_a1 vcn_a1 ring_inverter
xb1 vdd vss vring ph0 ph4 ph5 vcp_b1 vcn_b1 ring_inverter
xka1 vdd vss vring start_slow startb ph5 ph1 vcp_a1 vcn_a1 ring_keeper
xkb1 vdd vss vring start_slow startb ph1 ph5 vcp_b1 vcn_b1 ring_keeper

xa2 vdd vss vring ph5 ph1 ph2 vcp_a2 vcn_a2 ring_inverter
xb2 vdd vss vring ph1 ph5 ph6 vcp_b2 vcn_b2 ring_inverter
xka2 vdd vss vring start_slow startb ph6 ph2 vcp_a2 vcn_a2 ring_keeper
xkb2 vdd vss vring start_slow startb ph2 ph6 vcp_b2 vcn_b2 ring_keeper

xa3 vdd vss vring ph6 ph2 ph3 vcp_a3 vcn_a3 ring_inverter
xb3 vdd vss vring ph2 ph6 ph7 vcp_b3 vcn_b3 ring_inverter
xka3 vdd vss vring start_slow startb ph7 ph3 vcp_a3 vcn_a3 ring_keeper
xkb3 vdd vss vring start_slow startb ph3 ph7 vcp_b3 vcn_b3 ring_keeper
.ends

* Bootstrap inverter: core pair on boosted rails, and two embedded pumps clocked by in and inb.
* Non-overlap needs the clock's high level below vth(mn2)+vth(mn3) and its drop below vring under
* vth(mp2)+vth(mp3), so each pump pairs a fast switch with a high-threshold recharge switch.
.subckt ring_inverter vdd vss vring in inb out vcp vcn

* core
xmp1 out in vcp vcp sky130_fd_pr__pfet_01v8_lvt w=8.9 l=0.35 ad=2.581 as=2.581 pd=18.38 ps=18.38 ; pull-up from the high rail, in its own well
xmn1 out in vcn vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; pull-down to the low rail

* low pump
xmp4 xn in vring vring sky130_fd_pr__pfet_01v8 w=16.7 l=0.15 ad=4.843 as=4.843 pd=33.98 ps=33.98 ; recharges the capacitor within half a cycle
xmn2 xn in vss vss sky130_fd_pr__nfet_01v8 w=19.74 l=0.15 nf=47 ad=2.923 as=2.923 pd=14.34 ps=14.34 ; carries the pull-down current, 0.42 um fingers for 0.70 V vth at ss
xmn3 vcn inb vss vcn sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 nf=22 ad=1.34 as=1.462 pd=6.38 ps=7.8 ; isolated p-well at the low rail, so no forward body bias at the crossing
xcbn vcn xn sky130_fd_pr__cap_mim_m3_1 w=12.4 l=24.8 ; 620 fF, twice the first size to keep the drawn core out of its common-mode latch

* high pump
xmn4 xp in vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; discharges the capacitor within half a cycle
xmp2 xp in vring vdd sky130_fd_pr__pfet_01v8 w=18.5 l=0.15 ad=5.365 as=5.365 pd=37.58 ps=37.58 ; carries the pull-up current, well at vdd for 0.75 V vth
xmp3 vcp inb vring vcp sky130_fd_pr__pfet_01v8_hvt w=15.2 l=0.15 ad=4.408 as=4.408 pd=30.98 ps=30.98 ; high vth, well at the high rail
xcbp vcp xp sky130_fd_pr__cap_mim_m3_1 w=12.8 l=25.6 ; 660 fF, matched to the low pump's boost
.ends

* Cross-coupled inverter on the driven inverter's boosted rails, with the auxiliary start-up devices.
* Once start falls, the auxiliary gates follow their own rails, so mn6 sees no gate drive when the
* low rail is pumped below ground.
.subckt ring_keeper vdd vss vring start startb in out vcp vcn
xmp5 out in vcp vcp sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; holds the pair differential down to the lowest band's current at ff and -40 C
xmn5 out in vcn vss sky130_fd_pr__nfet_01v8_lvt w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98

* start-up ties
xmp6 vcp gp vring vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; carries the core current in start mode
xmn6 vcn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mp6 gate: low while start, then at the high rail
xmp7 gp start vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn7 gp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mn6 gate: high while start, then at the low rail
xmp8 gn startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn8 gn startb vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

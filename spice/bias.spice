* bias: beta multiplier with start-up and enable

.subckt bias vdd vss en i_vco i_mon

* enable inverter
XMEN1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off state: PMOS gates to vdd, NMOS gates to vss
XMOFFP vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFN vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror, 10 uA a side, gm/ID about 5.3
* These are lvt because a pfet_01v8 of the same size needs 1.3 V of Vsg, which leaves the K
* device about 0.2 V of drain-source at ss and pushes it into triode.
XMP1 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS unit 4/4 at 10 uA, long for low flicker, gm/ID 6.3 at tt, 5.1 at ss, 7.6 at ff
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4 units over the resistor
XMN2A vp vn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B vp vn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C vp vn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D vp vn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 src vss vss sky130_fd_pr__res_high_po w=1 l=36 ; about 12 kOhm, 10 uA at tt

* start-up
* While vn is low, s is high and XMS3 pulls vp toward vn, which starts both branches.
* The pull-up is weak and long, so it costs about 1 uA once the sense device holds s low.
XMS1 s enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 s vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 vp s vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* i_vco, five units for 50 uA
XMV1 i_vco vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV2 i_vco vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV3 i_vco vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV4 i_vco vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV5 i_vco vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* i_mon, one unit for 10 uA
XMM1 i_mon vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias

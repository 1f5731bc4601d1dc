* bias: threshold-referenced current less a share of a beta multiplier's, with start-up and enable

.subckt bias vdd vss en i_vco i_mon

* enable inverter
XMEN1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off state: PMOS gates to vdd, NMOS gates to vss
XMOFFP vz en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFN vx enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFS vsum enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBOFFP bp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBOFFN bn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold branch, PMOS mirror. 72/4 um so that the diode's drop leaves XMN2 in saturation at ss,
* -40 C and 1.71 V with XMN1's larger gate-source drop.
XMP1 vz vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=2 ad=10.44 as=20.88 pd=36.58 ps=73.16
XMP2 vx vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=2 ad=10.44 as=20.88 pd=36.58 ps=73.16

* The loop holds the gate-source drop of XMN1 across the resistor, so the current is vgs/R.
* XMN1 is low-threshold and near strong inversion, where its vgs falls
* slowly with temperature, so this branch alone falls by a factor of about 0.9 from -40 to 125 C.
XMN1 vx vy vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XMN2 is low-threshold and wide so that its gate, XMP2's drain, stays clear of vdd when cold
XMN2 vz vx vy vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=16.58 ps=33.16
XR1 vy vss vss sky130_fd_pr__res_high_po w=1 l=214 ; about 70 kOhm

* threshold branch start-up
* While vy is low, s is high and XMS3 pulls vz toward vx, which starts both branches.
* The pull-up is weak and long, so it costs about 1 uA once the sense device holds s low.
XMS1 s enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 s vy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 vz s vx vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier, 10 uA a side at tt and 27 C, rising by about 1.7 from -40 to 125 C as 1/(mu R^2)
XMBP1 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBP2 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBN1 bn bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2A bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2B bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2C bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2D bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB bsrc vss vss sky130_fd_pr__res_high_po w=1 l=36 ; about 12 kOhm

* beta multiplier start-up, as above
XMBS1 bs enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBS2 bs bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBS3 bp bs bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBS4 bs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fold to the NMOS side: four PMOS copies into four 4/4 um units, long for low flicker
XMC1 vsum vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=2 ad=10.44 as=20.88 pd=36.58 ps=73.16
XMC2 vsum vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=2 ad=10.44 as=20.88 pd=36.58 ps=73.16
XMC3 vsum vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=2 ad=10.44 as=20.88 pd=36.58 ps=73.16
XMC4 vsum vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=2 ad=10.44 as=20.88 pd=36.58 ps=73.16
XMD1 vsum vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 vsum vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 vsum vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 vsum vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* subtraction at the fold
* A 2.2/4 um copy of the beta multiplier's diode takes about half its current, a tenth of the fold's
* when cold, out of the units. That share rises as the threshold branch falls, so the units fall by
* about 0.81 from -40 to 125 C, and its wider ff over ss spread narrows theirs.
XMSUB vsum bn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 nf=1 ad=0.638 as=0.638 pd=5.38 ps=5.38

* i_vco, five units
XMV1 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV2 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV3 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV4 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV5 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* i_mon, one unit
XMM1 i_mon vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias

* bias: threshold-referenced current with start-up and enable, falling with temperature

.subckt bias vdd vss en i_vco i_mon

* enable inverter
XMEN1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off state: PMOS gates to vdd, NMOS gates to vss
XMOFFP vz en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFN vx enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFS vsum enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror, about 9.5 uA a side at 27 C. Wide, so the diode's drop leaves XMN2 in saturation
* at ss, -40 C and 1.71 V.
XMP1 vz vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMP2 vx vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* The loop holds the gate-source drop of XMN1 across the resistor, so the current is vgs/R. XMN1 runs
* in moderate inversion, where its vgs falls about 0.5 mV/K, and the current falls by a factor of
* about 0.81 from -40 to 125 C. That holds the ring's frequency at a fixed band and tap over
* temperature (design notes, bias).
XMN1 vx vy vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XMN2 is low-threshold so that its gate, XMP2's drain, stays clear of vdd when cold
XMN2 vz vx vy vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR1 vy vss vss sky130_fd_pr__res_high_po w=1 l=222 ; about 72 kOhm

* start-up
* While vy is low, s is high and XMS3 pulls vz toward vx, which starts both branches.
* The pull-up is weak and long, so it costs about 1 uA once the sense device holds s low.
XMS1 s enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 s vy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 vz s vx vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fold to the NMOS side: four PMOS copies into four 4/4 um units, long for low flicker
XMC1 vsum vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMC2 vsum vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMC3 vsum vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMC4 vsum vz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMD1 vsum vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 vsum vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 vsum vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 vsum vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* i_vco, five units
XMV1 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV2 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV3 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV4 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV5 i_vco vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* i_mon, one unit
XMM1 i_mon vsum vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias

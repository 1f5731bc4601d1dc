* Phase buffer: ring node pair to a full-swing sampler clock

.subckt phase_buffer vdd vss inp inn out

* input inverters
* The ring nodes cross near 0.5 V and never rise past 1.0 to 1.5 V, so a low-threshold NMOS sets the trip.
* These four set most of the delay mismatch, yet the ring allows them only about 4.5 fF a node.
Xna a inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpa a inp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, weak so the trip stays low
Xnb b inn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpb b inn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled stage
* Each edge of c and d is set by both halves, so the duty cycle does not depend on where the input inverters trip.
Xnc c a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ l=0.3 for matching
Xpc c a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnd d b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpd d b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnlc c d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the forward strength
Xplc c d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnld d c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpld d c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* predriver, and its gates again on d to keep the latch balanced
Xne e c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpe e c vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnf vss d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpf vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output driver into 80 fF
Xno out e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xpo out e vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ centres the duty cycle between ss and ff

.ends phase_buffer

* Clock load of one phase on the four lanes' samplers: 80 fF by charge over a full swing, 38 fF of it wire
.subckt sampler_load clk vdd vss
* The four lanes' inputs are merged into one device of each kind, with one finger of the lane's
* width for each device it replaces. Only the gate capacitance loads the clock, and the merged load
* draws the same charge over a swing within 0.1% at every corner while taking a quarter off a ring run.
* per lane: track switch (5/0.15), comparator tail (3.5/0.15) and two reset devices (1.7/0.15)
xtrack vss clk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.4 ps=42.4
xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.04 as=4.04 pd=30.32 ps=30.32
xreset vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.15 nf=8 ad=3.944 as=3.944 pd=31.84 ps=31.84
* routing from the clock spine to four lanes, as extraction would give it
cwire clk vss 38f
.ends

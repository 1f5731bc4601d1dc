* Clock load of one phase on the four lanes' samplers: 80 fF by charge over a full swing, 38 fF of it wire
.subckt sampler_load clk vdd vss
xlane0 clk vdd vss sampler_clock_input
xlane1 clk vdd vss sampler_clock_input
xlane2 clk vdd vss sampler_clock_input
xlane3 clk vdd vss sampler_clock_input
* routing from the clock spine to four lanes, as extraction would give it
cwire clk vss 38f
.ends

* one lane: track switch, comparator tail and its two reset devices; their other terminals sit on
* low-impedance nodes, so only the gate capacitance loads the clock
.subckt sampler_clock_input clk vdd vss
xtrack vss clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58
xresetp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xresetn vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
.ends

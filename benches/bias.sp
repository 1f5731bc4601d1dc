* bias testbench: enable from a logic driver, outputs into their consumers' diode loads

.param enable_at=100n

Vdd vdd 0 {vdd}
Vlogic logic 0 {vdd}

* enable driver, on its own supply so that vdd carries only the bias and its loads
Venable source 0 pulse(0 {vdd} {enable_at - 60p} 100p 100p 1 2)
XN1 enable_b source 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 enable_b source logic logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 en enable_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 en enable_b logic logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xbias vdd 0 en i_vco i_mon bias
Xbias_wires vdd 0 en i_vco i_mon bias_wires

* consumers: the oscillator mirror's reference device and a monitor device of the same density
Vsense_vco load_vco i_vco 0
XLOAD_VCO load_vco load_vco vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1 nf=2 ad=3.915 as=7.83 pd=27.58 ps=55.16
Vsense_mon load_mon i_mon 0
XLOAD_MON load_mon load_mon vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=1 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38

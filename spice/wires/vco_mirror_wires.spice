* Estimated wiring of the oscillator mirror's ports, as plain capacitors like those extraction writes
.subckt vco_mirror_wires vdd vss en vctrl band0 band1 band2 start hold i_vco vring
cvctrl vctrl vss 20f
cband0 band0 vss 10f
cband1 band1 vss 10f
cband2 band2 vss 10f
cstart start vss 10f
chold hold vss 10f
cen en vss 10f
ci_vco i_vco vss 10f
cvring vring vss 10f
.ends

* Estimated wire loads of lpf, as plain capacitors the way extraction writes them

.subckt lpf_wires vctrl vss
Cvctrl vctrl vss 10f
.ends lpf_wires

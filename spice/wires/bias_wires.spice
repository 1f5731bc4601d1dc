* Estimated wire loads of bias, as plain capacitors the way extraction writes them

.subckt bias_wires vdd vss en i_vco i_mon
Cen en vss 10f
Ci_vco i_vco vss 40f
Ci_mon i_mon vss 60f
.ends bias_wires

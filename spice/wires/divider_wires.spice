* Estimated wire loads of divider, as plain capacitors the way extraction writes them

.subckt divider_wires vdd vss clk ratio0 ratio1 out
Cclk clk vss 6f
Cratio0 ratio0 vss 5f
Cratio1 ratio1 vss 5f
Cout out vss 20f
.ends divider_wires

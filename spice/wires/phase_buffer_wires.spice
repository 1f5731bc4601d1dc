* Estimated wire loads of one phase buffer, as plain capacitors like an extraction writes them

.subckt phase_buffer_wires vdd vss inp inn out
* ring node to the input pair, about 10 um of met1
Cinp inp vss 1f
Cinn inn vss 1f
* driver to its output pin; the route to the samplers is part of their 80 fF
Cout out vss 2f
.ends phase_buffer_wires

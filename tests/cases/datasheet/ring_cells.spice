* The cells of bench ring
* ring_core, extracted by the project
* ring_core
.subckt ring_core vdd vss
.ends
* bias
.subckt bias vdd vss
.ends

* The cells of bench model
* bias
.subckt bias vdd vss
.ends

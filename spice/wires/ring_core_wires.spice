* Estimated wiring of the ring core's ports, as plain capacitors like those extraction writes
.subckt ring_core_wires vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
* each ring node runs about 50 um to the next stage and to its two buffers
cph0 ph0 vss 5f
cph1 ph1 vss 5f
cph2 ph2 vss 5f
cph3 ph3 vss 5f
cph4 ph4 vss 5f
cph5 ph5 vss 5f
cph6 ph6 vss 5f
cph7 ph7 vss 5f
cvring vring vss 20f
cstart start vss 10f
.ends

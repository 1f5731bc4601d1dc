* Wiring of the drawn ring core's ports: the extracted netlist holds the runs from stage to stage and to the
* ends of the channel where the phase buffers connect, so nothing is added here; the subcircuit stays so that
* decks with the wire estimate's instance read the same
.subckt ring_core_wires vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
.ends

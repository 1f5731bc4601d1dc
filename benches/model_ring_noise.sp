* Model bench: the ring core frozen at one point of its cycle, every phase held and every boosted rail fed its level
* The bench writes one source a node (model_hold.sp in the run folder) and alters them point by point.

vdd vdd 0 {vdd}
vss vss 0 0
vst start vss 0

xring vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_core
xring_wires vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_core_wires

* current into ph0 from its devices, read as a voltage across 1 Ohm
hsense sense vss vhold_ph0 1

* KLU gives wrong .noise results, so this deck uses the default solver
.options sparse

* Estimated wire loads of cp, as plain capacitors the way extraction writes them

.subckt cp_wires vdd vss en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1
Cen en vss 10f
Cvctrl vctrl vss 20f
Chold hold vss 10f
Csel_lo sel_lo vss 10f
Csel_hi sel_hi vss 10f
Ctrim0 trim0 vss 10f
Ctrim1 trim1 vss 10f
.ends cp_wires

* charge pump testbench: hold driver on vctrl and the filter, from a rail to a tap or settled at each tap, and the off state

.param start=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold hold 0 {vdd}
Vsel_lo sel_lo 0 0
Vsel_hi sel_hi 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 0

Xcp vdd 0 en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp
Xcp_wires vdd 0 en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp_wires
Xlpf vctrl 0 lpf
Xlpf_wires vctrl 0 lpf_wires

* both filter capacitors start at the rail
.ic v(vctrl)={start} v(xlpf.zero)={start}

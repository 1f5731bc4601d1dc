* charge pump testbench: steady currents into vctrl held by a source, filter attached

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold hold 0 0
Vsel_lo sel_lo 0 0
Vsel_hi sel_hi 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 0
Vctrl vctrl 0 0.9

Xcp vdd 0 en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp
Xcp_wires vdd 0 en up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp_wires
Xlpf vctrl 0 lpf
Xlpf_wires vctrl 0 lpf_wires

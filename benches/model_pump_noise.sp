* Model bench: noise current of the pump and filter into vctrl, held at its locked level
.param vctrl_set=0.9 trim=1

vdd vdd 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vsel_lo sel_lo 0 0
vsel_hi sel_hi 0 0
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*floor(trim/2)}
vctrl vctrl 0 dc {vctrl_set} ac 1
hsense sense 0 vctrl 1

xcp vdd 0 vdd up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp
xcp_wires vdd 0 vdd up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp_wires
xlpf vctrl 0 lpf
xlpf_wires vctrl 0 lpf_wires

* KLU gives wrong .noise results, so this deck uses the default solver
.options sparse

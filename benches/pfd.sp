* detector testbench: reference and feedback edges through 200 ohm, pump and filter as its load

.param period=20n first=5n edge=100p

Vdd vdd 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
Rref ref_source ref 200
Rfb fb_source fb 200
Vhold hold 0 0
Vsel_lo sel_lo 0 0
Vsel_hi sel_hi 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 0

Xpfd vdd 0 ref fb up upb dn dnb pe 0 pfd
Xpfd_wires vdd 0 ref fb up upb dn dnb pe 0 pfd_wires
Xcp vdd 0 vdd up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp
Xcp_wires vdd 0 vdd up upb dn dnb vctrl hold sel_lo sel_hi trim0 trim1 cp_wires

* the ammeter reads the charge that reaches the filter
Vsense vctrl filter 0
Xlpf filter 0 lpf
Xlpf_wires filter 0 lpf_wires

.ic v(vctrl)=0.9 v(filter)=0.9 v(xlpf.zero)=0.9

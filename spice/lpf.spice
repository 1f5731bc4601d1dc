* Passive loop filter, series R and C1 with C2 in shunt

.subckt lpf vctrl vss

* zero resistor
Xr vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=37.9 ; 9.0 kohm, the width that the pump's reference resistor shares

* C1, 33 units of 30 um x 30 um
Xc1_00 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_01 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_02 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_03 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_04 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_05 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_06 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_07 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_08 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_09 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_29 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_30 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_31 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc1_32 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2, a fortieth of C1
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

.ends lpf

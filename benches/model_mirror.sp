* Model bench: bias and oscillator mirror into the ring's supply node, held at its locked level
.param band=4 vctrl_set=0.9 vring_set=1.0

vdd vdd 0 {vdd}
vss vss 0 0

* enables and band bits through a real source impedance; start and hold are low, as in lock
ven en_src vss {vdd}
ren en_src en 1k
vb0 b0_src vss {vdd*(band-2*floor(band/2))}
vb1 b1_src vss {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_src vss {vdd*floor(band/4)}
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k
vst start vss 0
vhold hold vss 0

* The control voltage is a noiseless source, because the filter's own noise is counted with the pump
vctl vctrl vss dc {vctrl_set} ac 1

xbias vdd vss en i_vco i_mon bias
xbias_wires vdd vss en i_vco i_mon bias_wires
xmon_load i_mon i_mon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmirror vdd vss en vctrl band0 band1 band2 start hold i_vco vring vco_mirror
xmirror_wires vdd vss en vctrl band0 band1 band2 start hold i_vco vring vco_mirror_wires

* The ring's node held at its level; the current into it is read as a voltage across 1 Ohm
vring vring vss {vring_set}
hsense sense vss vring 1

* KLU gives wrong .noise results, so this deck uses the default solver
.options sparse

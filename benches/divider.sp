* divider testbench: clock through a phase buffer's last stage, detector as the load

.param period=833.33p ratio0=0 ratio1=0

Vdd vdd 0 {vdd}
Vratio0 ratio0 0 {ratio0*vdd}
Vratio1 ratio1 0 {ratio1*vdd}

* clock source and buffer
Vclk source 0 pulse(0 {vdd} {period/4} 60p 60p {period/2-60p} {period})
Rclk source drive 100
XN1 mid drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 clk mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sampler inputs and wire on the same phase
Csampler clk 0 80f

* divider and detector
Xdivider vdd 0 clk ratio0 ratio1 out divider
Xdivider_wires vdd 0 clk ratio0 ratio1 out divider_wires
Vref ref 0 0
Xpfd vdd 0 ref out up upb dn dnb pe 0 pfd
Xpfd_wires vdd 0 ref out up upb dn dnb pe 0 pfd_wires

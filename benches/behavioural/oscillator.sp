* Behavioural oscillator and divider: a stepping stone for closing the loop, never in a row's run
* The phase integrates f0 + kvco*(vctrl - v0) in cycles, and fb_clk is a square wave at phase/N.
.subckt beh_oscillator vdd vss vctrl fb_clk params: f0=600e6 v0=0.9 kvco=300e6 ndiv=12 theta0=0
ctheta theta vss 1
gtheta vss theta value={f0 + kvco*(v(vctrl)-v0)}
rleak theta vss 1e12
bfb fb_clk vss v={v(vdd)/2*(1+tanh(30*sin(6.2831853*(v(theta)+theta0)/ndiv)))}
.ic v(theta)=0
.ends

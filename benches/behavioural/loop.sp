* Behavioural loop: detector, pump and oscillator stand-ins around the project's own filter
* A stepping stone only. Swap beh_detector for pfd and cp, then beh_oscillator for the transistors.
.param ref_lead=1n
vdd vdd 0 {vdd}
vss vss 0 0
vref ref_src vss pulse(0 {vdd} {1n} 100p 100p 9.9n 20n)
rref ref_src ref 200
xdet vdd vss ref fb vctrl beh_detector
xlpf vctrl vss lpf
xosc vdd vss vctrl fb beh_oscillator theta0={-600e6*(1n+ref_lead)}
.ic v(vctrl)=0.9 v(xlpf.zero)=0.9

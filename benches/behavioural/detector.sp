* Behavioural detector and pump: a stepping stone for closing the loop, never in a row's run
* XSPICE flip-flops with their delays set, since the defaults are 1 ns.
.subckt beh_detector vdd vss ref fb vctrl params: icp=40e-6
aref [ref fb] [dref dfb] beh_adc
.model beh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
aup one dref nul rst up upb beh_dff
adn one dfb nul rst dn dnb beh_dff
.model beh_dff d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=20e-12 fall_delay=20e-12)
aone one beh_one
.model beh_one d_pullup(load=0)
anul nul beh_zero
.model beh_zero d_pulldown(load=0)
aand [up dn] rst beh_and
.model beh_and d_and(rise_delay=150e-12 fall_delay=20e-12)
abr [up dn] [vup vdn] beh_dac
.model beh_dac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
gcp vss vctrl value={icp*(v(vup)-v(vdn))}
.ends

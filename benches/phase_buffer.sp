* phase buffer testbench: a complementary ring-node pair through its source impedance, output into the samplers

.param freq=600e6 edge=200p low=-0.2 high=1.2 rsource=2k cycles=12

Vdd vdd 0 {vdd}

* ring node pair, ph(k+4) half a period behind ph(k), crossing at the middle of the swing
Vp source_p 0 pulse({low} {high} 0 {edge} {edge} {0.5/freq - edge} {1/freq})
Vn source_n 0 pulse({low} {high} {0.5/freq} {edge} {edge} {0.5/freq - edge} {1/freq})
Rp source_p inp {rsource}
Rn source_n inn {rsource}

* zero-volt sources carry the charge into the buffer's own pins, so the wire estimate stays out of input_ff
Vsense_p inp inp_pin 0
Vsense_n inn inn_pin 0

Xbuffer vdd 0 inp_pin inn_pin out phase_buffer
Xwires vdd 0 inp inn out phase_buffer_wires
Xload out vdd 0 sampler_load

.tran 1p {cycles/freq}

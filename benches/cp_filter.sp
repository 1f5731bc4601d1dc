* loop filter testbench: admittance at 100 MHz, where C1 is a short, gives the series resistor

Vac vctrl 0 dc 0.9 ac 1
Xlpf vctrl 0 lpf

* monitor detector testbench: averaging filter started at the steady state that the bench found beforehand
* Each node of the filter's resistor chain starts at its mean, so no charge moves into avg at the start.
.param start_drive=0 start_avg=0
.ic v(xdet.avg)={start_avg}
.ic v(xdet.f1)={start_drive + (start_avg - start_drive)*1/12}
.ic v(xdet.f2)={start_drive + (start_avg - start_drive)*2/12}
.ic v(xdet.f3)={start_drive + (start_avg - start_drive)*3/12}
.ic v(xdet.f4)={start_drive + (start_avg - start_drive)*4/12}
.ic v(xdet.f5)={start_drive + (start_avg - start_drive)*5/12}
.ic v(xdet.f6)={start_drive + (start_avg - start_drive)*6/12}
.ic v(xdet.f7)={start_drive + (start_avg - start_drive)*7/12}
.ic v(xdet.f8)={start_drive + (start_avg - start_drive)*8/12}
.ic v(xdet.f9)={start_drive + (start_avg - start_drive)*9/12}
.ic v(xdet.f10)={start_drive + (start_avg - start_drive)*10/12}
.ic v(xdet.f11)={start_drive + (start_avg - start_drive)*11/12}
.ic v(xdet.g1)={start_avg*7/8}
.ic v(xdet.g2)={start_avg*6/8}
.ic v(xdet.g3)={start_avg*5/8}
.ic v(xdet.g4)={start_avg*4/8}
.ic v(xdet.g5)={start_avg*3/8}
.ic v(xdet.g6)={start_avg*2/8}
.ic v(xdet.g7)={start_avg*1/8}

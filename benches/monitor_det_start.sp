* monitor detector testbench: averaging filter started at the steady state that the bench found beforehand
* Each node of the filter's resistor chains starts at its mean, so no charge moves into avg at the start.
* The pedestal chain runs from the pedestal driver, at ped_level, to avg.
.param start_drive=0 start_avg=0 ped_level=0
.ic v(xdet.avg)={start_avg}
.ic v(xdet.f1)={start_drive + (start_avg - start_drive)*1/16}
.ic v(xdet.f2)={start_drive + (start_avg - start_drive)*2/16}
.ic v(xdet.f3)={start_drive + (start_avg - start_drive)*3/16}
.ic v(xdet.f4)={start_drive + (start_avg - start_drive)*4/16}
.ic v(xdet.f5)={start_drive + (start_avg - start_drive)*5/16}
.ic v(xdet.f6)={start_drive + (start_avg - start_drive)*6/16}
.ic v(xdet.f7)={start_drive + (start_avg - start_drive)*7/16}
.ic v(xdet.f8)={start_drive + (start_avg - start_drive)*8/16}
.ic v(xdet.f9)={start_drive + (start_avg - start_drive)*9/16}
.ic v(xdet.f10)={start_drive + (start_avg - start_drive)*10/16}
.ic v(xdet.f11)={start_drive + (start_avg - start_drive)*11/16}
.ic v(xdet.f12)={start_drive + (start_avg - start_drive)*12/16}
.ic v(xdet.f13)={start_drive + (start_avg - start_drive)*13/16}
.ic v(xdet.f14)={start_drive + (start_avg - start_drive)*14/16}
.ic v(xdet.f15)={start_drive + (start_avg - start_drive)*15/16}
.ic v(xdet.g1)={start_avg*7/8}
.ic v(xdet.g2)={start_avg*6/8}
.ic v(xdet.g3)={start_avg*5/8}
.ic v(xdet.g4)={start_avg*4/8}
.ic v(xdet.g5)={start_avg*3/8}
.ic v(xdet.g6)={start_avg*2/8}
.ic v(xdet.g7)={start_avg*1/8}
.ic v(xdet.p1)={ped_level + (start_avg - ped_level)*1/14}
.ic v(xdet.p2)={ped_level + (start_avg - ped_level)*2/14}
.ic v(xdet.p3)={ped_level + (start_avg - ped_level)*3/14}
.ic v(xdet.p4)={ped_level + (start_avg - ped_level)*4/14}
.ic v(xdet.p5)={ped_level + (start_avg - ped_level)*5/14}
.ic v(xdet.p6)={ped_level + (start_avg - ped_level)*6/14}
.ic v(xdet.p7)={ped_level + (start_avg - ped_level)*7/14}
.ic v(xdet.p8)={ped_level + (start_avg - ped_level)*8/14}
.ic v(xdet.p9)={ped_level + (start_avg - ped_level)*9/14}
.ic v(xdet.p10)={ped_level + (start_avg - ped_level)*10/14}
.ic v(xdet.p11)={ped_level + (start_avg - ped_level)*11/14}
.ic v(xdet.p12)={ped_level + (start_avg - ped_level)*12/14}
.ic v(xdet.p13)={ped_level + (start_avg - ped_level)*13/14}

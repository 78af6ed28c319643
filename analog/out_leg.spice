* Output leg

.subckt out_leg vdd pg pc iout

* 1:1 copy of a core branch
XMP5 x5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XMP6 iout pc x5 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
.ends out_leg

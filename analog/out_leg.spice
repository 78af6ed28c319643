* Output leg

.subckt out_leg vdd pg pc iout

* Copy of the MP1/MP3 branch
XMP5 x5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=5 ad=20.3 as=20.3 pd=140.58 ps=140.58
XMP6 iout pc x5 vdd sky130_fd_pr__pfet_01v8_lvt w=896 l=4 ad=259.84 as=259.84 pd=1792.58 ps=1792.58
.ends out_leg

* Output leg

.subckt out_leg vdd vss pg pc iout

* Copy of the MP1/MP3 branch
XMP5 x5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=15 ad=60.9 as=60.9 pd=420.58 ps=420.58
XMP6 x6 pc x5 vdd sky130_fd_pr__pfet_01v8_lvt w=896 l=4 ad=259.84 as=259.84 pd=1792.58 ps=1792.58

* Keep MP6's drain off the ramp
* MP6's drain junction is about 0.4 pF against the n-well at vdd and shrinks as vdd
* rises, which moved f by 0.2% from 1.7 V to 1.95 V. A small regular-VT cascode with its
* gate on vss holds x6 one VSG above ground, 0.5 V or more above the top of the ramp.
XMP7 iout vss x6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends out_leg

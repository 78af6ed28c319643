* Ramp comparator

.subckt comparator vdd vss pg pc inp inn out

* Mirror four core units into the tail
xtail1 tail_mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ core unit, one of four for 4I
xtail2 tail_mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ core unit
xtail3 tail_mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ core unit
xtail4 tail_mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ core unit
xcascode1 tail pc tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ core cascode unit, one of four
xcascode2 tail pc tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ core cascode unit
xcascode3 tail pc tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ core cascode unit
xcascode4 tail pc tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ core cascode unit

* Compare the ramp with the reference
* The pair's n-well is tied to vdd, not to the tail. The body effect lifts the resting stage
* output to about 1 V at fast and hot, well clear of the output threshold near 0.7 V.
xinp stage inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 100 um2 for offset, W/L 25 for gm per drain capacitance
xinn mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matches xinp
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for offset, balances near 0.7 V
xload stage mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xdiode

* Square up the stage output
* The pull-up is a current from pg, not a gate on the stage output. A CMOS inverter here moved
* its threshold by about 50 mV from 1.7 V to 1.95 V, which is over 1 ns of delay at the stage's
* slew. With a fixed current the threshold is set by xsink alone and moves by a few millivolts.
xpull out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 to 0.65 I, short L for a light output node
xsink out stage vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same L as the mirror so the threshold tracks the balance level, 4 to 7 fF gate

* Add estimated wiring
cw_stage stage vss 2f $ with the xsink gate, 6 to 9 fF on the stage output
cw_out out vss 2f

.ends comparator

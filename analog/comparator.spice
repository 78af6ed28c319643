* Ramp comparator

.subckt comparator vdd vss pg pc inp inn out swap swap_b

* Mirror 4I into the tail
* The primary has four times MP1's W/L at L = 2 um, which puts only 224 um2 of gate on pg.
* Its VT differs from MP1's at 5 um, so the copy runs from 3.5I to 4.3I over the corners and
* temperatures. The delay moves with the square root of it.
xtail tail_mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ W/L 56, 4x MP1
xtail_cascode tail pc tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ MP3's W/L, holds the primary near MP1's VSD with 56 um2 on pc

* Compare the ramp with the reference
* The pair's n-well is on the tail. The tail follows the ramp, so the gate-to-body charge
* does not load the ramp and nothing on the ramp refers to vdd. With the well on vdd the
* ramp's charge moved f by 0.36% from 1.7 V to 1.95 V.
* The stage output is on the reference side. It rests low while the ramp is below the
* reference, so the output threshold need not sit under the tail, which is below 1 V at the
* bottom of the ramp.
* Near the bottom of the ramp xinp leaves saturation when hot, and its gate then loads the
* ramp. At W/L 4 that load grows almost linearly with temperature, which the two-point trim
* takes out. A 50/2 pair was 1 to 4 ns faster, but its load grew along a curve from 90 to
* 460 fF and left 2 C at -40 C after the trim.
xinp diode inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 100 um2 for offset, W/L 4 for a ramp load linear in temperature
xinn stage inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xinp
* The load's W/L sets how far below the tail the diode sits, and so how long xinp stays
* saturated at the bottom of the ramp, where it otherwise loads the ramp. At W/L 2 and 4 xinp
* left saturation early when hot, and the ramp load it added grew faster than linearly above
* 100 C. W/L 8 keeps it saturated, and at L = 0.5 um the loads' small gates also cut the
* delay. The loads' offset, larger at half the area, is swapped out below.
* Three times the area of 4 x 1 um loads added 4 ns of delay at tt.
xload_a drain_a diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and W/L 8 keep the diode low enough for xinp to stay saturated along the ramp
xload_b drain_b diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xload_a

* Swap the loads on alternate periods
* With swap high xload_a is the diode and xload_b the output, and the reverse with swap
* low, so the loads' offset moves the threshold up in one period and down in the next and
* a count over whole pairs of periods holds the mean. The gates stay on the diode node.
* lvt switches keep their resistance, and so the delay, nearly free of the supply: regular
* 0.42 um switches moved the delay by 0.1% of the period from 1.7 V to 1.95 V at ss_cold.
xdiode_a drain_a swap diode vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 0.8 ns more delay at tt; 2 um added another 1.4 ns
xstage_a drain_a swap_b stage vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdiode_a
xdiode_b drain_b swap_b diode vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdiode_a
xstage_b drain_b swap stage vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdiode_a

* Detect the stage rising
* The threshold is the gate voltage at which xsink takes the pull-up current, so it does
* not move with vdd. The pull-up is weak to keep that threshold low, so outb takes some
* tens of ns to recover after a reset. The reset switch waits for trip to fall before it
* can be set again.
xsink outb stage vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 4 for a low threshold, 9 fF of gate on the stage output
xpull outb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.05 to 0.08 I, conducts only after a trip

* Buffer the output
* The inverter's delay falls as the supply rises, and most at ss, so it is sized up until
* its fall from 1.7 V to 1.95 V is a small part of the period's. At 1 um it was the largest
* single step of the loop's, 0.18 ns at ss with fast passives. Its gates on outb add delay
* that rises with the supply, because outb falls from vdd and the sink's current does not.
xout_p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives trip and its 11 fF wire
xout_n out outb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS

.ends comparator

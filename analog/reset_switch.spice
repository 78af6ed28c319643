* Ramp reset switch

.subckt reset_switch vdd vss pg trip ramp osc

* Set the latch on trip
xset_p1 set_mid trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the NMOS width
xset_p2 qb q set_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xset_p1
xset_n1 qb trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the trip load near 2 fF
xset_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Clear the latch when the timer expires
xclear_p1 clear_mid expired vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the NMOS width
xclear_p2 q qb clear_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xclear_p1
xclear_n1 q expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclear_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Invert q for the switch, the timer and osc
* Everything downstream follows q, not qb. If trip is still high when the timer expires, q
* falls anyway, so the switch opens and the latch sets again once the timer has been cleared.
xidle_p idle q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the driver, osc buffer and timer gates
xidle_n idle q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS

* Drive the switch
xdrive_p gate idle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the 15 fF switch gate in about 0.1 ns
xdrive_n gate idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS
xswitch ramp gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 116 ohm at ff hot, no wider to limit charge injection

* Buffer osc, high during the reset pulse
xosc_p osc idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, osc drives one logic input
xosc_n osc idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS

* Charge the timer with a PTAT current while q is high
xtimer_on timer_supply idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cuts the timer current between pulses
xtimer_source timer pg timer_supply vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.3 I at every corner
xtimer_reset timer idle_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the timer when q falls
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, about 13 ns at typical

* Delay the timer reset behind q
* The clear input must stay high until the latch has settled. Resetting the
* timer straight from idle ended the clear pulse while q was half way down,
* and the latch then resolved back to set without any trip.
xlate1_p idle_mid idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1 ns a stage
xlate1_n idle_mid idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlate1_p
xlate2_p idle_late idle_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlate1_p
xlate2_n idle_late idle_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlate1_p

* Detect the end of the pulse
* The detector is a plain inverter on purpose. Its threshold rises with the supply at about the
* rate that the timer current does through channel-length modulation, so the two cancel and the
* pulse width holds within 0.05 ns from 1.7 V to 1.95 V at typical.
xdetect_p running timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, threshold near 0.7 V
xdetect_n running timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ratio sets the supply slope of the threshold
xexpire_p expired running vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xexpire_n expired running vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Add estimated wiring
cw_gate gate vss 3f
cw_timer timer vss 1f

.ends reset_switch

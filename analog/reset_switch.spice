* Ramp reset switch

.subckt reset_switch vdd vss pg trip ramp osc swap swap_b

* Set the latch on trip
xset_p1 set_mid trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the NMOS width
xset_p2 qb q set_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xset_p1
xset_n1 qb trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on trip
xset_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Clear the latch when the timer expires
xclear_p1 clear_mid expired vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the NMOS width
xclear_p2 q qb clear_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xclear_p1
xclear_n1 q expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclear_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Invert q for the switch, the timer and osc
* Everything downstream follows q, not qb. If trip is still high when the timer expires, q
* falls anyway and the switch opens, and the timer is then held until trip falls.
xidle_p idle q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the driver, osc buffer, timer and toggle gates and 13 fF of wire; at 1 um its step fell 0.07 ns with the supply at ss
xidle_n idle q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS

* Drive the switch
xdrive_p gate idle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized for the 30 fF switch gate
xdrive_n gate idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS
xswitch ramp gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 63 ohm at ff, 125 C and 1.7 V, so 9 Ron C is 2.3 ns there

* Take back the switch's channel charge
* The dummy has its drain and source on the ramp and turns on just after the switch turns
* off. Without it the ramp started about 2 mV below ground, 0.36 mV lower at 1.95 V than at
* 1.7 V, which alone moved f by 0.07%. Its width was set for the least supply shift of that
* start level, which comes out a little under half the switch's.
xdummy_p gate_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows the switch gate
xdummy_n gate_b gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS
xdummy ramp gate_b ramp vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ start level within 0.3 mV of ground at both supplies

* Buffer osc, high during the reset pulse
xosc_p osc idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, osc drives one logic input
xosc_n osc idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS

* Charge the timer with a PTAT current while q is high
xtimer_on timer_supply idle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the timer current between pulses, wide so the sources reach vdd quickly
xtimer_source1 timer pg timer_supply vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide enough to hold the pulse under 8 ns at ss_cold with the detector's wide PMOS
xtimer_source2 timer pg timer_supply vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xtimer_source1
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest MIM; with the drawn timer wiring, 3.0 ns at ff, 125 C and 1.7 V

* Hold the timer empty between pulses
* The reset lets go as soon as q rises. It closes again only when the late copy of q has
* fallen too and trip is low, so the latch stays cleared until the comparator has
* recovered. Without the trip term a second pulse followed 5 ns after each one, because
* trip fell about 1 ns after the timer was emptied. Releasing the reset from the late
* copy alone put two slow inverters, and their supply dependence, into every pulse.
* trip falls slowly, over a few ns, so trip_b switches well below the set input's threshold
* (0.59 to 0.72 V against 0.79 to 1.0 V). With equal thresholds the latch set again on a
* falling trip at ff and 125 C.
xtrip_p trip_b trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the threshold down
xtrip_n trip_b trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against xtrip_p
xtimer_reset timer idle timer_late vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three in series are still quick against the period
xtimer_late timer_late idle_late timer_idle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtimer_idle timer_idle trip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Delay the timer reset behind q
* The clear input must stay high until the latch has settled. Resetting the
* timer straight from idle ended the clear pulse while q was half way down,
* and the latch then resolved back to set without any trip.
xlate1_p idle_mid idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1 ns a stage
xlate1_n idle_mid idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlate1_p
xlate2_p idle_late idle_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlate1_p
xlate2_n idle_late idle_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlate1_p

* Detect the end of the pulse
* The detector is a plain inverter, and its wide PMOS makes the timer's time rise with the
* supply. The logic along the loop gets faster as the supply rises, which shortened the
* period by about 0.65 ns from 1.7 V to 1.95 V at ss with fast passives, 0.15% of it. With a
* 0.7 um PMOS the timer's time moved by 0.02 ns over that step, at 2.8 um by +0.28 ns. Its
* gate is then most of the timer's capacitance, and the timer sources are wider to keep
* the pulse short.
xdetect_p running timer vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ width sets how far the timer's time rises with the supply
xdetect_n running timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the threshold against the PMOS
xexpire_p expired running vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xexpire_n expired running vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Toggle the comparator's loads at the start of each pulse
* A static master-slave flip-flop whose data is its own inverted output. The master follows
* swap_b between pulses and the slave takes it when idle falls, while the switch empties the
* ramp. The two transmission gates overlap for an inverter's delay at each edge of idle, and
* with a fast master_b the flip-flop toggled back at the end of a pulse, so master_b is
* driven by a slow inverter.
xclock_p clock idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xclock_n clock idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on idle
xmaster_in_n master idle swap_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_in_p master clock swap_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 1 ns, longer than the overlap
xmaster_n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmaster_p
xmaster_keep_p master_fb master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_keep_n master_fb master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_fb_n master clock master_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmaster_fb_p master idle master_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xslave_in_n slave clock master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xslave_in_p slave idle master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xslave_p swap slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two switch gates and the wire to the comparator
xslave_n swap slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the PMOS
xswap_p swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xslave_p
xswap_n swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the PMOS
xslave_fb_n slave idle swap_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xslave_fb_p slave clock swap_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends reset_switch

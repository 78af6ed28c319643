* Analog top
.include therm_core.spice
.include comparator.spice
.include reset_switch.spice

.subckt therm_analog vdd vss vref osc
* ng and ngb are one net here, and the core loop bench breaks it
xcore vdd vss pg pc ng ng ramp therm_core

* Ramp capacitor
* 43 x 43 um MIM, 3.72 pF. The comparator, the reset switch, the out leg and
* the wiring bring the ramp to 4.19 pF of charge capacitance at tt and 27 C
* on the extracted top (model bench), and the loop runs near 1.77 MHz there
* with vref at 0.5 V. About 0.16 pF of that is met4 over met3 inside C_ramp,
* which the extraction counts although the top plate lies between them.
XCRAMP ramp vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43

xcmp vdd vss pg pc ramp vref trip swap swap_b comparator
xrst vdd vss pg trip ramp osc swap swap_b reset_switch

.ends therm_analog

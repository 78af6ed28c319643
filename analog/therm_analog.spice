* Analog top
.include therm_core.spice
.include comparator.spice
.include reset_switch.spice

.subckt therm_analog vdd vss vref osc
* ng and ngb are one net here, and the core loop bench breaks it
xcore vdd vss pg pc ng ng ramp therm_core

* Ramp capacitor
* 43 x 43 um MIM, 3.72 pF. The comparator, the reset switch and the out leg
* bring the ramp to 4.01 pF of charge capacitance at tt and 27 C (model
* bench), and the loop runs near 1.85 MHz there with vref at 0.5 V.
XCRAMP ramp vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43

xcmp vdd vss pg pc ramp vref trip comparator
xrst vdd vss pg trip ramp osc reset_switch

* Estimated wiring
cw_ramp ramp vss 20f
cw_trip trip vss 5f
cw_vref vref vss 5f
.ends therm_analog

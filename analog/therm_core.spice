* Drawn core
.include startup.spice
.include ptat_core.spice
.include out_leg.spice

.subckt therm_core vdd vss pg pc iramp
xstart vdd vss pg ng startup
xcore vdd vss pg pc ng ptat_core
xleg vdd pg pc iramp out_leg

* Estimated wiring
cw_iramp iramp vss 10f
.ends therm_core

* Drawn core
.include startup.spice
.include degeneration.spice
.include ptat_core.spice
.include out_leg.spice

.subckt therm_core vdd vss pg pc ng ngb iramp
xstart vdd vss pg ng startup
xcore vdd vss pg pc ng ngb ptat_core
xleg vdd vss pg pc iramp out_leg
.ends therm_core

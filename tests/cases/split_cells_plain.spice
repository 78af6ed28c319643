* therm_core and the comparator, hand-written in the form of their extractions
* The ramp current is 4 uA, 1% higher with mismatch. The comparator trips 0.5 mV
* above inn, 1.5 mV with mismatch.
.subckt therm_core vdd vss pg pc ng ngb iramp
vbias vdd pg 0.6
X0 pg rb1 vss sky130_fd_pr__res_high_po_0p35 l=0.51
X1 rb1 pc sky130_fd_pr__res_generic_po w=0.4 l=7
ibias pc vss 10u
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
ileg vdd iramp {4u*(1+0.01*MC_MM_SWITCH)}
rng ng vss 1meg
rngb ngb vss 1meg
Cw0 pg vss 1e-15
.ends therm_core

.subckt comparator vdd vss pg pc inp inn out
bout out vss v=0.9+0.9*tanh((v(inp)-v(inn)-(0.5m+1m*MC_MM_SWITCH))/0.2m)
.ends comparator

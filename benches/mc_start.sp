Mismatch sample at slow and cold: start, oscillate, trim
.include analog/therm_analog.spice

* Supply, 10 us ramp from a discharged circuit
vsup vdd 0 pwl(0 0 10u {vdd})

* Reference, 0.5 V through 10 kOhm
vrefsource vrefs 0 0.5
rref vrefs vref 10k
xdut vdd 0 vref osc therm_analog

* Counter input
cosc osc 0 5f

* Gear integration, because the trapezoidal rule rang on the latch nodes
* at 1 ns steps and flipped the latch without a trip
.options method=gear
.save v(osc) v(xdut.ramp) i(vsup)
.control
set num_threads=1

* Start at the corner's temperature
tran 0.1n 40u 0 1n uic
wrdata cold.txt v(osc) v(xdut.ramp) i(vsup)

* Calibrate the same sample at 0 and 100 C
option temp=0
tran 0.1n 40u 0 1n uic
wrdata zero.txt v(osc) v(xdut.ramp) i(vsup)
option temp=100
tran 0.1n 40u 0 1n uic
wrdata hot.txt v(osc) v(xdut.ramp) i(vsup)
.endc
.end

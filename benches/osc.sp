Whole analog loop at the corner
.include analog/therm_analog.spice

vsup vdd 0 pwl(0 0 1u {vdd})

* Reference, 0.5 V through 10 kOhm
vrefsource vrefs 0 0.5
rref vrefs vref 10k
xdut vdd 0 vref osc therm_analog

* Counter input
cosc osc 0 5f

* Gear integration, because the trapezoidal rule rang on the latch nodes
* at 1 ns steps and flipped the latch without a trip
.options method=gear
.save v(osc) v(xdut.ramp) i(vsup) v(xdut.swap)
.control
set num_threads=1
tran 0.1n 28u 0 1n uic
wrdata loop.txt v(osc) v(xdut.ramp) i(vsup) v(xdut.swap)
.endc
.end

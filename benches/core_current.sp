Supply current of the drawn core with iramp at mid-ramp

* Supply, 10 us ramp from 0 V
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vmeas vdd vcore 0
xdut vcore 0 pg pc ng ng iramp therm_core

* Ramp node held at mid-ramp, with C_ramp as its load
vmid iramp 0 0.25
XCRAMP iramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.control
set num_threads=1
tran 20n 100u uic

* Average over the last 20 us, well after start-up
meas tran supply_a avg i(vmeas) from=80u to=100u
let supply_ua = 1e6 * supply_a
echo "supply_ua = $&supply_ua"
.endc
.end

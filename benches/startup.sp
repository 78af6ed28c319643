Start-up of the drawn core after a supply ramp

* Supply, 10 us ramp from 0 V
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vmeas vdd vcore 0
xdut vcore 0 pg pc ng ng iramp therm_core

* Next stage
* C_ramp with a kit resistor that holds iramp near mid-ramp
XCRAMP iramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XRLOAD iramp 0 0 sky130_fd_pr__res_high_po w=0.35 l=64

* Gear integration, because the trapezoidal rule left the large primaries' drain
* junctions carrying a spurious current that decayed over about 150 us
.options method=gear

.nodeset v(ng)=1.1 v(pg)=1.3

.control
set num_threads=1

* Take the final current from the running core's DC solution
op
let final = i(vmeas)
echo "final_a = $&final" > final.txt

* Ramp from a discharged circuit
tran 20n 100u uic
let icore = i(vmeas)
wrdata startup.txt icore
.endc
.end

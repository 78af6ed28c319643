Comparator delay on the ramp at 1.7 V and 1.95 V

* Pick the core current of the corner from its supply
* The three corners are told apart by their supply (1.7 V, 1.8 V, 1.95 V). The runs below
* then override the supply source, while the current stays that of the corner.
.param core_current = {vdd < 1.75 ? 2.8u : (vdd > 1.9 ? 5.9u : 4u)}

* Supply the cells
vsupply vdd 0 {vdd}

* Bias pg and pc with a replica of the core input branch
xbias_main bias_mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xbias_cascode pg pc bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xbias_resistor pg pc 0 sky130_fd_pr__res_high_po w=0.35 l=30
isink pc 0 {core_current}

* Charge the ramp capacitor from 0 V as the core does
iramp 0 ramp {core_current}
xramp_cap ramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43
.ic v(ramp)=0

* Feed the reference through its source resistance
vref vref 0 0.5
rref vref vref_node 10k

* Load the comparator with the reset switch, which empties a capacitor of its own
xcmp vdd 0 pg pc ramp vref_node out comparator
xrs vdd 0 pg out dummy_ramp osc reset_switch
xdummy_cap dummy_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.control
set num_threads=1

* Measure at 1.7 V
echo "comparator delay: running at 1.7 V"
alter vsupply dc=1.7
tran 0.1n 1.3u
meas tran cross_1v7 when v(ramp)=v(vref_node) cross=1
meas tran trip_1v7 when v(out)=0.85 rise=1
let delay_ns_1v7 = (trip_1v7 - cross_1v7) * 1e9
print delay_ns_1v7
set delay_low = "$&delay_ns_1v7"

* Measure at 1.95 V
echo "comparator delay: running at 1.95 V"
alter vsupply dc=1.95
tran 0.1n 1.3u
meas tran cross_1v95 when v(ramp)=v(vref_node) cross=1
meas tran trip_1v95 when v(out)=0.975 rise=1
let delay_ns_1v95 = (trip_1v95 - cross_1v95) * 1e9
print delay_ns_1v95

* Report the supply shift
let delay_shift_ns = delay_ns_1v95 - $delay_low
print delay_shift_ns
.endc

.end

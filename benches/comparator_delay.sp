Comparator delay and reset pulse at 1.7 V and 1.95 V

* Supply the cells
vsupply vdd 0 {vdd}

* Take the core current from a copy of the degeneration resistor
* VT ln 8 across R follows the corner's resistors and temperature, so the bench also serves
* the crossing corners. It reads about 2% below the core's branch current. The copy is one of
* R's 65 high_po segments with its generic segment shortened 65 times, R/65, under a 65th of
* VT ln 8.
bdelta_vbe rcopy0 0 v={1.380649e-23 * (temper + 273.15) / 1.602176634e-19 * ln(8) / 65}
xrcopy1 rcopy0 rcopy1 0 sky130_fd_pr__res_high_po w=2.85 l=0.51
xrcopy2 rcopy1 rcopy2 sky130_fd_pr__res_generic_po w=2 l=0.646153846
vcore rcopy2 0 0

* Bias pg and pc with a copy of the core's input branch
xbias_primary bias_mid pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=15 ad=60.9 as=60.9 pd=420.58 ps=420.58
xbias_cascode pg pc bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=896 l=4 ad=259.84 as=259.84 pd=1792.58 ps=1792.58
xbias_rb1 pg bias_rb 0 sky130_fd_pr__res_high_po w=0.35 l=0.51
xbias_rb2 bias_rb pc 0 sky130_fd_pr__res_high_po w=0.35 l=0.51
fbias pc 0 vcore 1

* Charge the ramp from 0 V as the out leg does after a reset
* cramp_rest stands in for the rest of the ramp node (the out-leg drain, the reset switch and
* the wiring, 0.38 pF at tt). It is linear, so the ramp shift printed below is the comparator's.
framp 0 ramp vcore 1
xramp_cap ramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43
cramp_rest ramp 0 0.38p
.ic v(ramp)=0

* Feed the reference through its source resistance
vref vref 0 0.5
rref vref vref_node 10k

* Load the comparator with the reset switch, which empties a capacitor of its own
xcmp vdd 0 pg pc ramp vref_node out swap swap_b comparator
xrs vdd 0 pg out dummy_ramp osc swap swap_b reset_switch
xdummy_cap dummy_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43

* Gear integration, as in the whole-loop benches
.options method=gear

.control
set num_threads=1

* Measure at 1.7 V
* The bench ramp starts at 0 V, so the end of the first reset pulse is one loop period.
* The latch may power up set, so the pulse is taken after the trip.
echo "comparator delay: running at 1.7 V"
alter vsupply dc=1.7
tran 0.1n 1.3u
meas tran cross_1v7 when v(ramp)=v(vref_node) cross=1
meas tran trip_1v7 when v(out)=0.85 rise=1
meas tran set_1v7 when v(osc)=0.85 rise=1 td=$&trip_1v7
meas tran clear_1v7 when v(osc)=0.85 fall=1 td=$&set_1v7
let settled = clear_1v7 + 0.5n
meas tran start_1v7 find v(dummy_ramp) at=$&settled
let delay_ns_1v7 = 1e9 * (trip_1v7 - cross_1v7)
let delay_pct_1v7 = 100 * (trip_1v7 - cross_1v7) / clear_1v7
let pulse_ns_1v7 = 1e9 * (clear_1v7 - set_1v7)
let period_ns_1v7 = 1e9 * clear_1v7
let loop_delay_pct_1v7 = 100 * (clear_1v7 - cross_1v7) / clear_1v7
let reset_offset_mv_1v7 = 1e3 * start_1v7
print delay_ns_1v7 delay_pct_1v7 pulse_ns_1v7 period_ns_1v7 loop_delay_pct_1v7 reset_offset_mv_1v7
set delay_low = "$&delay_ns_1v7"
set pulse_low = "$&pulse_ns_1v7"
set period_low = "$&period_ns_1v7"
set cross_low = "$&cross_1v7"
set offset_low = "$&reset_offset_mv_1v7"

* Measure at 1.95 V
echo "comparator delay: running at 1.95 V"
alter vsupply dc=1.95
tran 0.1n 1.3u
meas tran cross_1v95 when v(ramp)=v(vref_node) cross=1
meas tran trip_1v95 when v(out)=0.975 rise=1
meas tran set_1v95 when v(osc)=0.975 rise=1 td=$&trip_1v95
meas tran clear_1v95 when v(osc)=0.975 fall=1 td=$&set_1v95
let settled = clear_1v95 + 0.5n
meas tran start_1v95 find v(dummy_ramp) at=$&settled
let delay_ns_1v95 = 1e9 * (trip_1v95 - cross_1v95)
let pulse_ns_1v95 = 1e9 * (clear_1v95 - set_1v95)
let period_ns_1v95 = 1e9 * clear_1v95
let loop_delay_pct_1v95 = 100 * (clear_1v95 - cross_1v95) / clear_1v95
let reset_offset_mv_1v95 = 1e3 * start_1v95
print delay_ns_1v95 pulse_ns_1v95 period_ns_1v95 loop_delay_pct_1v95 reset_offset_mv_1v95

* Report each shift as a share of the period at 1.7 V
* A positive share lengthens the period at 1.95 V. The ramp share is the comparator
* input's charge, and the offset share is where the switch leaves the ramp.
let delay_shift_pct = 100 * (delay_ns_1v95 - $delay_low) / $period_low
let pulse_shift_pct = 100 * (pulse_ns_1v95 - $pulse_low) / $period_low
let shift_pct = delay_shift_pct + pulse_shift_pct
let ramp_shift_pct = 100 * (1e9 * cross_1v95 - 1e9 * $cross_low) / $period_low
let offset_shift_pct = -100 * (reset_offset_mv_1v95 - $offset_low) / 500
print delay_shift_pct pulse_shift_pct shift_pct ramp_shift_pct offset_shift_pct
.endc

.end

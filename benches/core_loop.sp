Return ratio of the PTAT core loop
vsup vdd 0 {vdd}
xcore vdd 0 pg pc ng ngb ramp therm_core

* Loads on pg, pc and the ramp
XCRAMP ramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XRLOAD ramp 0 0 sky130_fd_pr__res_high_po w=0.35 l=64
xcmp vdd 0 pg pc ramp vref trip swap swap_b comparator
vref vrefs 0 0.5
rref vrefs vref 10k
xrst vdd 0 pg trip ramp osc swap swap_b reset_switch

* Break at the gates of MN2 and MN4
* MN1 stays diode-connected through MN3. A voltage injection and then a
* current injection at the break give the return ratio with both sides loaded:
* 1/(1 - G) = 1/(1 - Gv) + ib/iz, where Gv = v(ng)/v(ngb) under voltage
* injection and ib is the share of the injected current that enters the
* MN2/MN4 gates.
vinject ngb ng dc 0 ac 1
iinject 0 ng dc 0 ac 0

.nodeset v(ng)=1.1 v(pg)=1.3

.control
set num_threads=1
op
let core_ua = -1e6 * i(vsup)
echo "core_ua = $&core_ua"

* Inject a voltage
ac dec 20 1 1G
let voltage_ratio = v(ng) / v(ngb)

* Inject a current
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 1 1G
let load_share = -i(vinject)
let loop = 1 - 1 / (1 / (1 - ac1.voltage_ratio) + load_share)
let loop_db = db(loop)
meas ac peak_gain_db max loop_db
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
.endc
.end

Supply current and mirror ratio of the drawn core with iramp at mid-ramp

* Supply, 10 us ramp from 0 V
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vmeas vdd vcore 0
xdut vcore 0 pg pc ng ng iramp therm_core

* Ramp node held at mid-ramp, with C_ramp as its load
vmid iramp 0 0.25
XCRAMP iramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43

* Read the branch currents through kit replicas
* A lone pnp unit held at Q1's emitter voltage carries I1. One of R's 65 high_po
* segments in series with its generic segment shortened 65 times is R/65, and held at
* a 65th of R's drop it carries I2. Neither replica touches the core.
vq1 eq 0 0.8
XQREP 0 0 eq sky130_fd_pr__pnp_05v5_W3p40L3p40
vr rtop 0 0.05
XRREP1 rtop rr1 0 sky130_fd_pr__res_high_po w=2.85 l=0.51
XRREPG rr1 0 sky130_fd_pr__res_generic_po w=2 l=0.646153846

* Gear integration, because the trapezoidal rule left the large primaries' drain
* junctions carrying a spurious current that decayed over about 150 us
.options method=gear

.nodeset v(ng)=1.1 v(pg)=1.3

.control
set num_threads=1
tran 20n 100u uic

* Average over the last 20 us, well after start-up
meas tran supply_a avg i(vmeas) from=80u to=100u
let supply_ua = 1e6 * supply_a
echo "supply_ua = $&supply_ua"

* Solve the running core, then hold the replicas at its voltages
* A start-up that still draws on pg once the core runs shows here, because
* the mirror then copies more current into the MN1 branch than R carries.
op
alter vq1 dc = v(xdut.xcore.e1)
alter vr dc = (v(xdut.xcore.s2) - v(xdut.xcore.e8)) / 65
op
let mirror_error_pct = 100 * (i(vq1) / i(vr) - 1)
echo "mirror_error_pct = $&mirror_error_pct"
.endc
.end

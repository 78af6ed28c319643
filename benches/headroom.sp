Operating window of the core
.param vsupply = {vdd}
vsup vdd 0 {vsupply}
xdut vdd 0 pg pc ng ng iramp therm_core

* Hold the out leg at mid-ramp
vramp iramp 0 0.25

* Read the branch currents through kit replicas
* A lone pnp unit held at Q1's emitter voltage carries I1. One of R's 65 high_po
* segments in series with its generic segment shortened 65 times is R/65, and held at
* a 65th of R's drop it carries I2. Neither replica touches the core.
vq1 eq 0 0.8
XQREP 0 0 eq sky130_fd_pr__pnp_05v5_W3p40L3p40
vr rtop 0 0.05
XRREP1 rtop rr1 0 sky130_fd_pr__res_high_po w=2.85 l=0.51
XRREPG rr1 0 sky130_fd_pr__res_generic_po w=2 l=0.646153846

.nodeset v(ng)=1.1 v(pg)=1.3

.control
set num_threads=1

* Sweep the corner's supplies and temperatures
foreach temp_c 27 -40 125
  set point = t{$temp_c}
  if $temp_c < 0
    set point = tm40
  end
  foreach supply 1.7 1.95
    set level = v1v7
    if $supply > 1.8
      set level = v1v95
    end
    alterparam vsupply = $supply
    reset
    option temp = $temp_c
    op

    * Find I1 and I2 from the replicas, then solve again
    alter vq1 dc = v(xdut.xcore.e1)
    alter vr dc = (v(xdut.xcore.s2) - v(xdut.xcore.e8)) / 65
    op
    let vt = 8.617333e-5 * (273.15 + $temp_c)
    let i1 = -i(vq1)
    let i2 = -i(vr)
    let ileg = i(vramp)
    let core_ratio = i1 / i2
    let leg_ratio = ileg / i2

    * Voltages across each device
    let vsd_mp1 = v(vdd) - v(xdut.xcore.x1)
    let vsd_mp2 = v(vdd) - v(xdut.xcore.x2)
    let vsd_mp3 = v(xdut.xcore.x1) - v(pg)
    let vsd_mp4 = v(xdut.xcore.x2) - v(ng)
    let vsd_mp5 = v(vdd) - v(xdut.xleg.x5)
    let vsd_mp6 = v(xdut.xleg.x5) - v(xdut.xleg.x6)
    let vsd_mp7 = v(xdut.xleg.x6) - v(iramp)
    let vds_mn1 = v(xdut.xcore.d1) - v(xdut.xcore.e1)
    let vds_mn2 = v(xdut.xcore.d2) - v(xdut.xcore.s2)
    let vds_mn3 = v(ng) - v(xdut.xcore.d1)
    let vds_mn4 = v(pc) - v(xdut.xcore.d2)
    let vsg1 = v(vdd) - v(pg)
    let irb = v(pg) - v(pc)

    * Window sums with 4.5 VT on the devices that set them
    let cold_margin_mv = 1000 * (v(vdd) - v(xdut.xcore.s2) - 9 * vt - irb - vsg1)
    let hot_margin_mv = 1000 * (vsd_mp3 - 4.5 * vt)
    let hot_margin_mp4_mv = 1000 * (vsd_mp4 - 4.5 * vt)

    * Print the point, saturation in units of VT
    set tag = {$point}_{$level}
    let p_mp1 = vsd_mp1 / vt
    let p_mp2 = vsd_mp2 / vt
    let p_mp3 = vsd_mp3 / vt
    let p_mp4 = vsd_mp4 / vt
    let p_mp5 = vsd_mp5 / vt
    let p_mp6 = vsd_mp6 / vt
    let p_mp7 = vsd_mp7 / vt
    let p_mn1 = vds_mn1 / vt
    let p_mn2 = vds_mn2 / vt
    let p_mn3 = vds_mn3 / vt
    let p_mn4 = vds_mn4 / vt
    let p_vsg1 = 1000 * vsg1
    let p_irb = irb / vt
    let p_d12 = 1000 * (vsd_mp1 - vsd_mp2)
    let p_d15 = 1000 * (vsd_mp5 - vsd_mp1)
    let p_dvbe = 100 * ((v(xdut.xcore.e1) - v(xdut.xcore.e8)) / (vt * ln(8 * i1 / i2)) - 1)
    let p_i1 = 1e6 * i1
    let p_i2 = 1e6 * i2
    let p_ileg = 1e6 * ileg
    echo "mp1_vt_$tag = $&p_mp1"
    echo "mp2_vt_$tag = $&p_mp2"
    echo "mp3_vt_$tag = $&p_mp3"
    echo "mp4_vt_$tag = $&p_mp4"
    echo "mp5_vt_$tag = $&p_mp5"
    echo "mp6_vt_$tag = $&p_mp6"
    echo "mp7_vt_$tag = $&p_mp7"
    echo "mn1_vt_$tag = $&p_mn1"
    echo "mn2_vt_$tag = $&p_mn2"
    echo "mn3_vt_$tag = $&p_mn3"
    echo "mn4_vt_$tag = $&p_mn4"
    echo "vsg1_mv_$tag = $&p_vsg1"
    echo "irb_vt_$tag = $&p_irb"
    echo "cold_margin_mv_$tag = $&cold_margin_mv"
    echo "hot_margin_mp3_mv_$tag = $&hot_margin_mv"
    echo "hot_margin_mp4_mv_$tag = $&hot_margin_mp4_mv"
    echo "vsd_mp1_minus_mp2_mv_$tag = $&p_d12"
    echo "vsd_leg_minus_mp1_mv_$tag = $&p_d15"
    echo "dvbe_excess_pct_$tag = $&p_dvbe"
    echo "i1_ua_$tag = $&p_i1"
    echo "i2_ua_$tag = $&p_i2"
    echo "leg_ua_$tag = $&p_ileg"

    * Ratios, and their shift from 27 C at the same supply
    * The 27 C point runs first, and its ratios are kept as strings because
    * every op opens a new plot.
    let p_core = 100 * (core_ratio - 1)
    let p_leg = 100 * (leg_ratio - 1)
    if $temp_c = 27
      if $supply < 1.8
        set core_low = "$&p_core"
        set leg_low = "$&p_leg"
      else
        set core_high = "$&p_core"
        set leg_high = "$&p_leg"
      end
    end
    if $supply < 1.8
      let core_shift = 100 * ((100 + p_core) / (100 + $core_low) - 1)
      let leg_shift = 100 * ((100 + p_leg) / (100 + $leg_low) - 1)
    else
      let core_shift = 100 * ((100 + p_core) / (100 + $core_high) - 1)
      let leg_shift = 100 * ((100 + p_leg) / (100 + $leg_high) - 1)
    end
    echo "core_ratio_pct_$tag = $&p_core"
    echo "leg_ratio_pct_$tag = $&p_leg"
    echo "core_ratio_shift_pct_$tag = $&core_shift"
    echo "leg_ratio_shift_pct_$tag = $&leg_shift"
  end
end
.endc
.end

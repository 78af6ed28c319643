Saturation margin of the core devices
.include analog/startup.spice
.include analog/ptat_core.spice
.include analog/out_leg.spice

vsup vdd 0 {vdd}
xstart vdd 0 pg ng startup
xcore vdd 0 pg pc ng ptat_core
xleg vdd pg pc ramp out_leg
vramp ramp 0 0.25

.nodeset v(ng)=1.1 v(pg)=1.3

.control
set num_threads=1
op

* Print Vds - Vdsat of each core device, in mV
let mn1_margin_mv = 1000 * (abs(@m.xcore.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "mn1_margin_mv = $&mn1_margin_mv"
let mn2_margin_mv = 1000 * (abs(@m.xcore.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "mn2_margin_mv = $&mn2_margin_mv"
let mn3_margin_mv = 1000 * (abs(@m.xcore.xcore.xmn3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xcore.xmn3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "mn3_margin_mv = $&mn3_margin_mv"
let mn4_margin_mv = 1000 * (abs(@m.xcore.xcore.xmn4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xcore.xmn4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "mn4_margin_mv = $&mn4_margin_mv"
let mp1_margin_mv = 1000 * (abs(@m.xcore.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mp1_margin_mv = $&mp1_margin_mv"
let mp2_margin_mv = 1000 * (abs(@m.xcore.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mp2_margin_mv = $&mp2_margin_mv"
let mp3_margin_mv = 1000 * (abs(@m.xcore.xcore.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xcore.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mp3_margin_mv = $&mp3_margin_mv"
let mp4_margin_mv = 1000 * (abs(@m.xcore.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xcore.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "mp4_margin_mv = $&mp4_margin_mv"
let core_ua = -1e6 * i(vsup)
echo "core_ua = $&core_ua"
.endc
.end

* PTAT core

* Core with the gates of MN2 and MN4 on their own port (ngb), so that the
* loop can be broken there. ptat_core below ties ngb to ng.
.subckt ptat_core_open vdd vss pg pc ng ngb

* Mirror input, MN2 branch
* weak inversion at 2.8 uA at ss cold keeps VSG near 0.63 V
XMP1 x1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
* same size as MP1, so VSD(MP1) = I*Rb
XMP3 pg pc x1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
* I*Rb about 85 mV at ss cold, vdsat(MP1) + 40 mV
XRB pg pc vss sky130_fd_pr__res_high_po w=0.35 l=30

* Mirror output, MN1 branch
XMP2 x2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XMP4 ng pc x2 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* Cascodes, bodies on MN3's source
* W/L 32 times MN1's, so VDS(MN1) = VGS(MN1) - VGS(MN3) is about 70 mV at ss cold
XMN3 ng ng d1 d1 sky130_fd_pr__nfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.6 ps=800.6
XMN4 pc ngb d2 d1 sky130_fd_pr__nfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.6 ps=800.6

* Emitter-forcing pair, bodies on Q1's emitter
* 800 um2 each for a 3-sigma offset under 1 mV
XMN1 d1 ng e1 e1 sky130_fd_pr__nfet_01v8_lvt w=100 l=8 ad=29 as=29 pd=200.6 ps=200.6
XMN2 d2 ngb s2 e1 sky130_fd_pr__nfet_01v8_lvt w=100 l=8 ad=29 as=29 pd=200.6 ps=200.6

* Degeneration, 13.4 kOhm
* Short res_high_po segments put 46% of R in the heads, which have no TC.
XR1 s2 r1 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
XR9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=0.5
* about 1 kOhm
XRG r9 e8 sky130_fd_pr__res_generic_po w=0.4 l=7

* Bipolar pair, 1:8
* Q8 is eight instances so that each unit draws its own mismatch.
XQ1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8A vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8B vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8C vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8D vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8E vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8F vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8G vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8H vss vss e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Estimated wiring
cw_pg pg vss 20f
cw_pc pc vss 20f
cw_ng ng vss 15f
cw_e1 e1 vss 10f
cw_e8 e8 vss 15f
cw_s2 s2 vss 5f
.ends ptat_core_open

.subckt ptat_core vdd vss pg pc ng
xcore vdd vss pg pc ng ng ptat_core_open
.ends ptat_core

* PTAT core

* The gates of MN2 and MN4 are their own port (ngb), joined to ng one level up,
* so that the loop can be broken there.
.subckt ptat_core vdd vss pg pc ng ngb

* Mirror input, MN2 branch
* 3150 um2 for matching, since a PMOS offset reaches dVBE nearly doubled. W/L 14 lifts
* VSG1 at ff and 125 C enough to keep MP3 saturated above MP1.
XMP1 x1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=15 ad=60.9 as=60.9 pd=420.58 ps=420.58
* 16 times MP1's W/L, so VSD(MP1) = VT ln 16 + I Rb / n, about 5 VT. L = 4 keeps DIBL
* low, because MP4's drain (ng) does not follow vdd while MP3's (pg) does.
XMP3 pg pc x1 vdd sky130_fd_pr__pfet_01v8_lvt w=896 l=4 ad=259.84 as=259.84 pd=1792.58 ps=1792.58
* two units of R's segment, so I Rb tracks VT ln 8 at every corner
XRB1 pg rb1 vss sky130_fd_pr__res_high_po w=0.35 l=0.51
XRB2 rb1 pc vss sky130_fd_pr__res_high_po w=0.35 l=0.51

* Mirror output, MN1 branch
XMP2 x2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=15 ad=60.9 as=60.9 pd=420.58 ps=420.58
XMP4 ng pc x2 vdd sky130_fd_pr__pfet_01v8_lvt w=896 l=4 ad=259.84 as=259.84 pd=1792.58 ps=1792.58

* Cascodes, each body on its own source, in two isolated p-wells
* W/L 32 times MN1's. L = 2 for a lower threshold than at 1 um, which gives MN1 and MN2
* about 4.5 VT, and for less DIBL from pc, which follows vdd.
* MN4's body is d2 and not d1: its wide drain junction on pc leaks into its body, and on
* d1 that current left the MN2 branch for Q1, a ratio error that grows about tenfold from
* 100 to 125 C. On d2 it stays in its own branch.
XMN3 ng ng d1 d1 sky130_fd_pr__nfet_01v8_lvt w=800 l=2 ad=232 as=232 pd=1600.58 ps=1600.58
XMN4 pc ngb d2 d2 sky130_fd_pr__nfet_01v8_lvt w=800 l=2 ad=232 as=232 pd=1600.58 ps=1600.58

* Emitter-forcing pair, each body on its own source, in two isolated p-wells
* 3200 um2 each for matching. MN2's wide drain junction leaks into its body, and on e1
* that current left the MN2 branch for Q1, which read 0.25 C at 125 C after the trim.
XMN1 d1 ng e1 e1 sky130_fd_pr__nfet_01v8_lvt w=200 l=16 ad=58 as=58 pd=400.58 ps=400.58
XMN2 d2 ngb s2 s2 sky130_fd_pr__nfet_01v8_lvt w=200 l=16 ad=58 as=58 pd=400.58 ps=400.58

* Degeneration, 14.1 kOhm at 30 C
* 65 short res_high_po segments 2.85 um wide and one res_generic_po, typed out in
* degeneration.spice. The heads, which have no TC, are 57% of R.
XR s2 e8 vss degeneration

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

.ends ptat_core

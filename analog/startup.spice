* Start-up

.subckt startup vdd vss pg ng

* Sense the core through a copy of its MN1 branch
* MS2 and QS repeat MN1 and Q1 at one eighth, so MS2 conducts only once ng
* holds the core near its current. ng integrates the forced current, so the
* start-up lets go when the loop itself is running, not when pg is pulled.
XMS2 sx ng es es sky130_fd_pr__nfet_01v8_lvt w=12.5 l=8 ad=3.625 as=3.625 pd=25.58 ps=25.58
XQS vss vss es sky130_fd_pr__pnp_05v5_W3p40L3p40

* Weak pull-up
* four 0.42/20 devices in series, at most 0.2 uA (ff, 125 C), well below
* the current that MS2 can sink once the core runs
XMS1A up1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1B up2 vss up1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1C up3 vss up2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1D sx vss up3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pull pg down
* Its source is on es, so it is off once MS2 pulls sx down to es. Pulling pg to
* es still leaves the mirror a full VSG at every corner. Its body is on es too,
* in MS2's p-well, because es sits near 0.8 V at -40 C and the body effect of a
* substrate body left it only 0.3 uA to pull the mirror's gates down with.
XMS3 pg sx es es sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends startup

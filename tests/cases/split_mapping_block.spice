* Split mapping case: a block below the top

.subckt demo_block vdd vss bias mid
XM1 mid bias n1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 $ drawn in two fingers
XM2 n1 bias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
.ends demo_block

* demo, hand-written in the form of a flat Magic extraction
.subckt demo vdd vss bias out
X0 xblock_n1 bias mid vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.74 ps=12.58 w=4 l=2
X1 mid bias xblock_n1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.16 ps=8.58 w=6 l=2
X2 vss bias xblock_n1 vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X3 out mid vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 vdd bias out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X6 net_7_3 bias vss sky130_fd_pr__res_high_po_0p35 l=0.51
X7 net_7_3 net_9_3 vss sky130_fd_pr__res_high_po_0p35 l=0.51
X8 vss net_9_3 sky130_fd_pr__res_generic_po w=0.4 l=7
X9 vss vss vss sky130_fd_pr__res_high_po_0p35 l=0.51
Cw0 bias vss 1.2e-15
Cw1 mid out 3.4e-16
.ends demo

* Split mapping case: schematic top
.include split_mapping_block.spice

.subckt demo vdd vss bias out
xblock vdd vss bias mid demo_block
XM3 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XM4 out bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XRA bias ra vss sky130_fd_pr__res_high_po w=0.35 l=0.51
XRB ra rb vss sky130_fd_pr__res_high_po w=0.35 l=0.51
XRC rb vss sky130_fd_pr__res_generic_po w=0.4 l=7
.ends demo

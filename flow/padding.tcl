# Tie cell padding

# Keep one site free beside every conb_1, because some neighbours put
# nitride poly cut too close to it and fail npc.2.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

# Tie cell padding

# Keep a free site on each side of conb_1, because beside some cells it breaks npc.2
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

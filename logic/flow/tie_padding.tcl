# wake_seq tie cell padding

# Keep a site clear on each side of conb_1, because the kit's DRC deck flags
# npc.2 where it abuts some cells.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

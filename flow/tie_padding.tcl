# Keep one site free on each side of a tie cell before each legalisation:
# conb_1 beside some cells breaks the nitride poly cut spacing (npc.2).
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

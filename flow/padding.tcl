# Tie cell padding

# Pad the tie cell by one site on each side before every legalisation, because conb_1 beside some
# cells breaks the npc.2 rule of the kit.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

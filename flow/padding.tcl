# Tie cell padding

# Keep a site free on either side of every tie cell before each legalisation, because conb_1
# beside some cells breaks the kit's npc.2 rule in the KLayout DRC
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

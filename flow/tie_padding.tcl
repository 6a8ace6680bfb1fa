# ----------------------------------------------------------------------------
# tie_padding.tcl           free sites beside the tie cells
# ----------------------------------------------------------------------------

# conb_1 beside some cells breaks the kit's npc.2 rule. Each step that
# legalises the placement sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

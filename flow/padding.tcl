# Auctra controller tie-cell padding
# A conb_1 beside some cells breaks the kit's npc.2 rule, so each step that legalises the placement
# keeps one free site on either side of it. The flow sources this file before each such step.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

# A tie cell beside some cells breaks the nitride poly cut spacing (npc.2). The padding
# lives only in the session, so every step that legalises the placement sources this file.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

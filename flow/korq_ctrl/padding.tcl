# korq_ctrl: space beside the tie cell, before a step's legalisation

# conb_1 beside some cells breaks the nitride poly cut rule npc.2 in the GDS;
# a master's padding outlasts the step's own -global padding of zero
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

# The driver models' hand check (architecture section 5; netcorr/drivers/checks.py, hand_line and
# stage_hand_checks): one stage a cell and corner, both edges, simulated a second time into its lumped
# Ceff, its pi model and its line. The stage runs on this committed line of its own, built from the
# corner's extracted wires and ending in a copy of the cell's input, as the unseen lines end, and
# simulated by the hand check itself. It is no fit line, no seen line (the first six and the review's
# eight) and no fresh unseen line (unseen_lines.toml), nor one of the rule's planned training lines
# (min-width met1 and met2 at 2 and 3 mm): a shielded min-width met1 line of 2.2 mm, whose far-end
# transition lies inside the slew axis for the path repeaters at both corners (between the fresh
# min-width met1 lines at 1.5 and 2.5 mm, 250 to 770 ps for buf_8 and clkbuf_8).
#
# cell: the cell the hand check prefers, the paths' repeater; where it is not characterised in full,
# the hand check takes the first cell in full. slew_ps: the input slew, a point of the grid's slew axis.

cell = "buf_8"
slew_ps = 180
layer = "met1"
width_um = 0.14
length_um = 2200

# The driver models' fresh unseen lines (architecture section 5): drawn wires and lengths fixed
# before the output characteristic's R runs on them, from min-width met1 and met2 at 1.5 to 3 mm
# (Ceff/C near 0.2 for the strong drivers) to wide short lines (Ceff/C near 1). None is a fit line
# or one of the first six unseen lines, which chose the method and are now seen.

[[line]]
layer = "met1"
width_um = 0.14
length_um = 1500

[[line]]
layer = "met1"
width_um = 0.14
length_um = 2500

[[line]]
layer = "met2"
width_um = 0.14
length_um = 2000

[[line]]
layer = "met1"
width_um = 0.28
length_um = 3000

[[line]]
layer = "met4"
width_um = 0.3
length_um = 2500

[[line]]
layer = "met3"
width_um = 0.6
length_um = 600

[[line]]
layer = "met5"
width_um = 3.2
length_um = 3000

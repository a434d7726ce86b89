# Fresh points of the kit domain that lay past the bound under the sets committed when they were found
# (architecture section 13): a review's draw, and the corners of the domain that the held-out draw
# left empty. The kit bench reruns each at its corner, judges it with the committed sets of its class
# and prints it; it stands in signoff/pending with the error that run measures until it passes. No
# survivor joins the training of any set of its class and corner.

[[survivor]]
name = "global_heldback_0"
layer_class = "global"
corner = "tt"
layer = "met5"
width_um = 6.4
length_um = 2535.058
rtr_ohm = 178.077
trise_ps = 41.188
cl_ff = 16.331

# long minimum-width lines of the intermediate class; Trise is the ramp's share 0.8 and just under
# the share edge 1, where the time-of-flight ramp term of share 0.5 to 1 took the delay
[[survivor]]
name = "intermediate_longline_0"
layer_class = "intermediate"
corner = "tt"
layer = "met3"
width_um = 0.30
length_um = 5827.0
rtr_ohm = 1773.0
trise_ps = 643.5
cl_ff = 10.2

[[survivor]]
name = "intermediate_longline_1"
layer_class = "intermediate"
corner = "tt"
layer = "met3"
width_um = 0.30
length_um = 5827.0
rtr_ohm = 1773.0
trise_ps = 804.2
cl_ff = 10.2

[[survivor]]
name = "intermediate_longline_2"
layer_class = "intermediate"
corner = "ss"
layer = "met3"
width_um = 0.30
length_um = 5827.0
rtr_ohm = 1773.0
trise_ps = 971.6
cl_ff = 10.2

# the least Rtr on long met5, Rtr/Z0 about 2 and Trise about tf
[[survivor]]
name = "global_leastrtr_0"
layer_class = "global"
corner = "tt"
layer = "met5"
width_um = 3.20
length_um = 5719.0
rtr_ohm = 142.0
trise_ps = 41.2
cl_ff = 1.7

# every point past the bound of two fresh draws of 96 at the least Rtr on long met5, one at each
# corner: the corner sets' lengths and shares behind Rtr of 120 to 400 ohm
[[survivor]]
name = "global_leastrtr_1"
layer_class = "global"
corner = "tt"
layer = "met5"
width_um = 3.2
length_um = 3693.158
rtr_ohm = 231.670
trise_ps = 30.330
cl_ff = 9.889

[[survivor]]
name = "global_leastrtr_2"
layer_class = "global"
corner = "tt"
layer = "met5"
width_um = 1.6
length_um = 3874.469
rtr_ohm = 227.689
trise_ps = 72.895
cl_ff = 5.028

[[survivor]]
name = "global_leastrtr_3"
layer_class = "global"
corner = "tt"
layer = "met5"
width_um = 1.6
length_um = 3031.679
rtr_ohm = 181.809
trise_ps = 30.000
cl_ff = 10.008

[[survivor]]
name = "global_leastrtr_4"
layer_class = "global"
corner = "tt"
layer = "met5"
width_um = 6.4
length_um = 4338.631
rtr_ohm = 137.958
trise_ps = 38.767
cl_ff = 5.520

[[survivor]]
name = "global_leastrtr_5"
layer_class = "global"
corner = "tt"
layer = "met5"
width_um = 6.4
length_um = 4840.990
rtr_ohm = 179.329
trise_ps = 38.726
cl_ff = 19.135

[[survivor]]
name = "global_leastrtr_6"
layer_class = "global"
corner = "ss"
layer = "met5"
width_um = 1.6
length_um = 3371.629
rtr_ohm = 122.667
trise_ps = 32.919
cl_ff = 4.590

[[survivor]]
name = "global_leastrtr_7"
layer_class = "global"
corner = "ss"
layer = "met5"
width_um = 1.6
length_um = 3453.321
rtr_ohm = 134.452
trise_ps = 30.000
cl_ff = 7.867

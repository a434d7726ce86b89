# Points of a review's fresh draw that lay past the bound (architecture section 13). The kit bench
# reruns each at its corner, judges it with the committed sets of its class and prints it; it stands
# in signoff/pending with the error that run measures until it passes. No survivor joins the
# training of any set of its class and corner. Inputs to the digits of the review's draw.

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

[[read]]
check = "grid"
cell = "c_a"
layer = "SIZE"
x = 1.385
y = 5.44
message = "width 1.385 um is not a whole number of s sites (0.46 um)"
label = "true defect"
how = "the LEF SIZE against the site width"

[[read]]
check = "abut"
cell = "c_b"
layer = "nwell"
x = 0
y = 3
message = "nwell.2a between c_b and c_c"
label = "false"
how = "the junction drawn again and the kit's deck run on it"

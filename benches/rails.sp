* fo16 rails: supply current of the cells with no logic
* Each cell has a supply of its own, so that each current is its cell's alone.
Xtap VGND VPWR_TAP fo16_tap_1
Xfill1 VGND VGND VPWR_FILL1 VPWR_FILL1 fo16_fill_1
Xfill4 VGND VGND VPWR_FILL4 VPWR_FILL4 fo16_fill_4

Vtap VPWR_TAP 0 {vdd}
Vfill1 VPWR_FILL1 0 {vdd}
Vfill4 VPWR_FILL4 0 {vdd}
Vgnd VGND 0 0

.control
set num_threads=1
op
let fo16_tap_1_na = abs(i(Vtap)) * 1e9
let fo16_fill_1_na = abs(i(Vfill1)) * 1e9
let fo16_fill_4_na = abs(i(Vfill4)) * 1e9
print fo16_tap_1_na
print fo16_fill_1_na
print fo16_fill_4_na
.endc
.end

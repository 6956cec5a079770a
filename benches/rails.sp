* fo16 rails: supply current of the cells with no logic
Xtap VGND VPWR fo16_tap_1

Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0

.control
set num_threads=1
op
let fo16_tap_1_na = abs(i(Vpwr)) * 1e9
print fo16_tap_1_na
.endc
.end

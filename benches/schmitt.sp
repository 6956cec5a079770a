* fo16_schmitt_2 thresholds: A swept slowly up and back down, X watched at half supply
Xdut A VGND VGND VPWR VPWR X fo16_schmitt_2

Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Va A 0 pwl(0 0 1u {vdd} 2u 0)
Cx X 0 5f

.control
set num_threads=1
tran 0.2n 2u
let half = v(VPWR)[0] / 2
meas tran vt_plus_v find v(A) when v(X)=$&half rise=1
meas tran vt_minus_v find v(A) when v(X)=$&half fall=1
let hysteresis_v = vt_plus_v - vt_minus_v
print vt_plus_v vt_minus_v hysteresis_v
.endc
.end

* fo16 esd: clamp voltage of the rail diodes at 1 mA, and their leakage with DIODE at each rail
* Xclamp takes the forced current. Xlow has DIODE held at VGND, Xhigh at VPWR.
Xclamp DIODE VGND VGND VPWR VPWR fo16_esddiode_2
Xlow HELD_LOW VGND VGND VPWR VPWR fo16_esddiode_2
Xhigh HELD_HIGH HIGH_GND HIGH_NB VPWR VPWR fo16_esddiode_2

Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Iforce 0 DIODE dc 1m
Vlow HELD_LOW VGND 0
Vhigh HELD_HIGH VPWR 0
Vhigh_gnd HIGH_GND 0 0
Vhigh_nb HIGH_NB 0 0

.control
set num_threads=1
op
let up_1ma_v = v(DIODE) - v(VPWR)
print up_1ma_v

* The junctions' series resistance is under a nanoohm, so a current read at a source held at the
* supply rounds to steps of about 0.5 uA. With DIODE at VPWR, its current is read where it returns.
let leak_low = abs(i(Vlow))
let leak_high = abs(i(Vhigh_gnd) + i(Vhigh_nb))
let leak_na = 1e9 * (leak_low + leak_high + abs(leak_low - leak_high)) / 2
print leak_na

alter Iforce dc = -1m
op
let down_1ma_v = v(VGND) - v(DIODE)
print down_1ma_v
.endc
.end

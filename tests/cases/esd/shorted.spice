* shorted: the clamps, with DIODE shorted to VGND through 1 ohm
.subckt fo16_esddiode_2 DIODE VGND VNB VPB VPWR
Dup DIODE VPB junction
Ddown VNB DIODE junction
Rshort DIODE VGND 1
.model junction d is=1e-15 n=1 tnom=25
.ends fo16_esddiode_2

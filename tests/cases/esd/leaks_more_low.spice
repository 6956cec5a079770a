* leaks_more_low: the clamps, with 1 Gohm from VPB to DIODE (1.8 nA with DIODE at VGND) and 2 Gohm
* from DIODE to VGND (0.9 nA with DIODE at VPWR)
.subckt fo16_esddiode_2 DIODE VGND VNB VPB VPWR
Dup DIODE VPB junction
Ddown VNB DIODE junction
Rwell VPB DIODE 1e9
Rground DIODE VGND 2e9
.model junction d is=1e-15 n=1 tnom=25
.ends fo16_esddiode_2

* no_up: the down junction alone, breaking down at 11.7 V, as with the p+ junction left out
.subckt fo16_esddiode_2 DIODE VGND VNB VPB VPWR
Ddown VNB DIODE junction
.model junction d is=1e-15 n=1 bv=11.7 ibv=1e-3 tnom=25
.ends fo16_esddiode_2

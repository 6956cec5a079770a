* clamps: ideal junctions from DIODE to VPB and from VNB to DIODE, and nothing else
.subckt fo16_esddiode_2 DIODE VGND VNB VPB VPWR
Dup DIODE VPB junction
Ddown VNB DIODE junction
.model junction d is=1e-15 n=1 tnom=25
.ends fo16_esddiode_2

* the fo16 ports, with fo16_tie_1 left out
.SUBCKT fo16_inv_4 A VGND VNB VPB VPWR Y
.ENDS
.SUBCKT fo16_buf_8 A VGND VNB VPB VPWR X
.ENDS
.SUBCKT fo16_ebufn_8 A TE_B VGND VNB VPB VPWR Z
.ENDS
.SUBCKT fo16_schmitt_2 A VGND VNB VPB VPWR X
.ENDS
.SUBCKT fo16_tap_1 VGND VPWR
.ENDS
.SUBCKT fo16_esddiode_2 DIODE VGND VNB VPB VPWR
.ENDS
.SUBCKT fo16_fill_1 VGND VNB VPB VPWR
.ENDS
.SUBCKT fo16_fill_4 VGND VNB VPB VPWR
.ENDS
.SUBCKT fo16_buf_16 A VGND VNB VPB VPWR X
.ENDS

* every fo16 cell with a port named Q in place of VNB, and one cell the LEF does not hold: eleven differences
.SUBCKT fo16_inv_4 A VGND Q VPB VPWR Y
.ENDS
.SUBCKT fo16_buf_8 A VGND Q VPB VPWR X
.ENDS
.SUBCKT fo16_buf_16 A VGND Q VPB VPWR X
.ENDS
.SUBCKT fo16_ebufn_8 A TE_B VGND Q VPB VPWR Z
.ENDS
.SUBCKT fo16_schmitt_2 A VGND Q VPB VPWR X
.ENDS
.SUBCKT fo16_tap_1 VGND VPWR Q
.ENDS
.SUBCKT fo16_tie_1 HI LO VGND Q VPB VPWR
.ENDS
.SUBCKT fo16_esddiode_2 DIODE VGND Q VPB VPWR
.ENDS
.SUBCKT fo16_fill_1 VGND Q VPB VPWR
.ENDS
.SUBCKT fo16_fill_4 VGND Q VPB VPWR
.ENDS
.SUBCKT fo16_spare_1 A VGND VNB VPB VPWR Y
.ENDS

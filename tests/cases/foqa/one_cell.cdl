* the fo16 ports of fo16_inv_4 alone, so that nine cells of the LEF are missing
.SUBCKT fo16_inv_4 A VGND VNB VPB VPWR Y
.ENDS

* schematic for the LEF cases
.SUBCKT fo16_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
.ENDS fo16_inv_4

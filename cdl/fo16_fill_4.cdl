* fo16_fill_4, written by fo16/schematics (Hdl21 7.0.0)

.SUBCKT fo16_fill_4 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS fo16_fill_4

* fo16_tie_1, written by fo16/schematics (Hdl21 7.0.0)

.SUBCKT fo16_tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
XP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS fo16_tie_1

* fo16, written by fo16/schematics (Hdl21 7.0.0)

.SUBCKT fo16_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ENDS fo16_inv_4

.SUBCKT fo16_tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
XP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS fo16_tie_1

.SUBCKT fo16_tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS fo16_tap_1

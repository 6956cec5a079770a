* fo16_schmitt_2, written by fo16/schematics (Hdl21 7.0.0)

.SUBCKT fo16_schmitt_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XNFB0 VPWR Y nfb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNFB1 nfb Y n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNY Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPY Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPA0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPFB0 p1 Y pfb VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPFB1 pfb Y VGND VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNX0 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNX1 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX0 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPX1 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS fo16_schmitt_2

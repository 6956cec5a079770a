* fo16, written by fo16/schematics (Hdl21 7.0.0)

.SUBCKT fo16_inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ENDS fo16_inv_4

.SUBCKT fo16_buf_8 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XNM mid A VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XPM mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
XNX0 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XNX1 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XNX2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XNX3 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XPX0 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
XPX1 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
XPX2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
XPX3 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
.ENDS fo16_buf_8

.SUBCKT fo16_buf_16 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XNM0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNM1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XPM0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPM1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNX0 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNX1 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNX2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNX3 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNX4 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNX5 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNX6 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNX7 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XPX0 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPX1 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPX2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPX3 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPX4 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPX5 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPX6 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPX7 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ENDS fo16_buf_16

.SUBCKT fo16_ebufn_8 A TE_B VGND VNB VPB VPWR Z
*.PININFO A:I TE_B:I VGND:B VNB:B VPB:B VPWR:B Z:O
XPZ0 Z pg VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPZ1 Z pg VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNZ0 Z ng VGND VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XNZ1 Z ng VGND VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XPTE TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNTE TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPNOR0 nor_p TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPNOR1 ng A nor_p VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNNOR0 ng TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNNOR1 ng A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPNAND0 pg A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPNAND1 pg TE VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNNAND0 nand_n TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
XNNAND1 pg A nand_n VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.15
.ENDS fo16_ebufn_8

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

.SUBCKT fo16_tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:B VNB:B VPB:B VPWR:B
XP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS fo16_tie_1

.SUBCKT fo16_tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS fo16_tap_1

.SUBCKT fo16_esddiode_2 DIODE VGND VNB VPB VPWR
*.PININFO DIODE:I VGND:B VNB:B VPB:B VPWR:B
XDP DIODE VPB sky130_fd_pr__diode_pd2nw_05v5 area=2.00175 perim=5.69
XDN VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=2.00175 perim=5.69
.ENDS fo16_esddiode_2

.SUBCKT fo16_fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS fo16_fill_1

.SUBCKT fo16_fill_4 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS fo16_fill_4

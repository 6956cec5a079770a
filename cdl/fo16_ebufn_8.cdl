* fo16_ebufn_8, written by fo16/schematics (Hdl21 7.0.0)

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

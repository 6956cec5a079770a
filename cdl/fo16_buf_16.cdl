* fo16_buf_16, written by fo16/schematics (Hdl21 7.0.0)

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

* fo16_esddiode_2, written by fo16/schematics (Hdl21 7.0.0)

.SUBCKT fo16_esddiode_2 DIODE VGND VNB VPB VPWR
*.PININFO DIODE:I VGND:B VNB:B VPB:B VPWR:B
XDP DIODE VPB sky130_fd_pr__diode_pd2nw_05v5 area=2.00175 perim=5.69
XDN VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=2.00175 perim=5.69
.ENDS fo16_esddiode_2

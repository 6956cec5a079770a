* unknown_model: a device whose model does not exist
.subckt unknown_model A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_nokit w=1 l=0.15
.ends unknown_model

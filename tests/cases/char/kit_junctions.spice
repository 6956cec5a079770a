* kit_junctions: the kit's two junctions of fo16_esddiode_2's size, with no wiring
.subckt kit_junctions DIODE VGND VNB VPB VPWR
Xup DIODE VPB sky130_fd_pr__diode_pd2nw_05v5 area=2.00175 perim=5.69
Xdown VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=2.00175 perim=5.69
.ends kit_junctions

* garbled: cut short before its .ends
.subckt garbled A VGND VNB VPB VPWR Y
Rhold Y VGND 1k

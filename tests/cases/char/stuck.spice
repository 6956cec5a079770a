* stuck: Y never leaves ground, whatever A does
.subckt stuck A VGND VNB VPB VPWR Y
Rhold Y VGND 1k
Cpin A VGND 5f
.ends stuck

* wrong_ports: a port more than the schematic has
.subckt wrong_ports A B VGND VNB VPB VPWR Y
Rhold Y VGND 1k
.ends wrong_ports

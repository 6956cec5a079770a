* fo16_tap_1, written by fo16/schematics (Hdl21 7.0.0)

.SUBCKT fo16_tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS fo16_tap_1

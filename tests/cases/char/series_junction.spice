* series_junction: an input with no output, behind half a nanoohm as the kit's diodes are
* A current read at a source held at 1.8 V rounds to steps of about 0.5 uA here.
.subckt series_junction DIODE VGND VNB VPB VPWR
Rseries DIODE inner 0.5e-9
Rleak inner VGND 1e9
Cjunction inner VNB 4f
Cwell inner VPB 1f
.ends series_junction

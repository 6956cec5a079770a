* low_too_high: ideal switch stage, Y = A, pulled to 0.111 of the supply when low
* The switches turn over at 0.9 V, half of the tt supply.
.subckt low_too_high A VGND VNB VPB VPWR Y
Sup VPWR Y A VGND pull_up
Sdown Y VGND VPWR A pull_down
Cout Y VGND 10f
Cpin A VGND 5f
Rleak VPWR VGND 1meg
Rpull VPWR Y 80k
.model pull_up sw vt=0.9 vh=0 ron=20k roff=1e15
.model pull_down sw vt=0.9 vh=0 ron=10k roff=1e15
.ends low_too_high

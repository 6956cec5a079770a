* too_slow: ideal switch stage, Y = A, whose rise reaches 1.5 ns of slew below 0.5 fF
* The switches turn over at 0.9 V, half of the tt supply.
.subckt too_slow A VGND VNB VPB VPWR Y
Sup VPWR Y A VGND pull_up
Sdown Y VGND VPWR A pull_down
Cout Y VGND 10f
Cpin A VGND 5f
Rleak VPWR VGND 1meg
.model pull_up sw vt=0.9 vh=0 ron=110k roff=1e15
.model pull_down sw vt=0.9 vh=0 ron=10k roff=1e15
.ends too_slow

* TAP_X1
.subckt TAP_X1 VGND VNB VPWR VPB
.ends

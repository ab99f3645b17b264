* FILL_X1
.subckt FILL_X1 VGND VNB VPB VPWR
.ends

* NOR2_X1
.subckt NOR2_X1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPA net1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMPB Y B net1 VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
.ends

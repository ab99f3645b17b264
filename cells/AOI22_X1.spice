* AOI22_X1
.subckt AOI22_X1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMNA1 Y A1 net1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNA2 net1 A2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNB1 Y B1 net2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNB2 net2 B2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPA1 net3 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMPA2 net3 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMPB1 Y B1 net3 VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMPB2 Y B2 net3 VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
.ends

* TIEHI_X1
.subckt TIEHI_X1 HI VGND VNB VPB VPWR
XMN gate gate VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP HI gate VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
.ends

* TIELO_X1
.subckt TIELO_X1 LO VGND VNB VPB VPWR
XMN LO gate VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP gate gate VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
.ends

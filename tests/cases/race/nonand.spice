* no device touches n1
.subckt DFF_SP18_X1 CLK D Q VGND VNB VPB VPWR
X4 l1 D f VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends DFF_SP18_X1

* a DFF_SP18_X1 fragment with the CLK half of the NAND pull-down in three
* fingers and the l1 half in one device
.subckt DFF_SP18_X1 CLK D Q VGND VNB VPB VPWR
X0 l2 CLK n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=1.2 w=0.84 l=0.15
X1 n1 CLK l2 VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.1 ps=1.1 w=0.84 l=0.15
X2 l2 CLK n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=1.2 w=0.84 l=0.15
X3 VGND l1 n1 VNB sky130_fd_pr__nfet_01v8 ad=0.4 pd=1.3 as=0.3 ps=1.2 w=2.52 l=0.15
X4 l1 D f VNB sky130_fd_pr__special_nfet_01v8 ad=0.05 pd=0.6 as=0.05 ps=0.6 w=0.36 l=0.15
.ends DFF_SP18_X1

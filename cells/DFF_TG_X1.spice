* DFF_TG_X1
.subckt DFF_TG_X1 CLK D Q VGND VNB VPB VPWR
* local clock: clkn = !CLK, clkp = CLK
XMNC1 clkn CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPC1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMNC2 clkp clkn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPC2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
* input inverter
XMNI dn D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPI dn D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
* master, transparent while CLK is low
XMNT1 m1 clkn dn VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPT1 m1 clkp dn VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMNM m2 m1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPM m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMNMF mf m2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPMF mf m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMNT2 m1 clkp mf VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPT2 m1 clkn mf VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
* slave, transparent while CLK is high
XMNT3 s1 clkp m2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPT3 s1 clkn m2 VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMNS s2 s1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPS s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMNSF sf s2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPSF sf s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
XMNT4 s1 clkn sf VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPT4 s1 clkp sf VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
* output
XMNQ Q s2 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPQ Q s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15
.ends

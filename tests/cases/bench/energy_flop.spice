* flip-flop stand-ins with known clock and supply charge: 2 fF on CLK, and
* 4 fF behind a switch that conducts only while CLK is above it, so that the
* CLK source charges it to VDD on a rising edge and gets none of it back; it
* is emptied slowly while CLK is below 0.2 V, so that hardly any charge
* leaks past it as CLK rises; VPWR charges a node once a cycle while CLK is
* high (10 fF, and 5 fF in DFF_SP18_X1), and Q stays low
.subckt clocked CLK D Q VGND VNB VPB VPWR node=10f
Cclock CLK VGND 2f
Sforward CLK pumped CLK pumped forward
Sempty pumped VGND VGND CLK empty
Cpumped pumped VGND 4f
Scharge VPWR node CLK VGND high
Sdischarge node VGND VGND CLK low
Cnode node VGND {node}
Rq Q VGND 1meg
.model forward sw vt=0.001 vh=0 ron=100 roff=1e12
.model empty sw vt=-0.2 vh=0 ron=100k roff=1e12
.model high sw vt=0.9 vh=0 ron=10k roff=1e12
.model low sw vt=-0.9 vh=0 ron=10k roff=1e12
.ends clocked

.subckt DFF_TG_X1 CLK D Q VGND VNB VPB VPWR
xsame CLK D Q VGND VNB VPB VPWR clocked
.ends DFF_TG_X1

.subckt DFF_SP18_X1 CLK D Q VGND VNB VPB VPWR
xsame CLK D Q VGND VNB VPB VPWR clocked node=5f
.ends DFF_SP18_X1

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
xsame CLK D Q VGND VNB VPB VPWR clocked
.ends sky130_fd_sc_hd__dfxtp_1

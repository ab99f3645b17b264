* two inverters of CLK, then a third whose output also has a keeper, so
* that only the first two outputs are clock nets
.subckt CHAIN CLK Q VGND VPWR
XN1 a CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 a CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 b a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 VPWR a b VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 c b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 c b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 c Q VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN5 Q c VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 Q c VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends CHAIN

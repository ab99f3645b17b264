* CLK through a NAND2 with EN, then an inverter; only the NAND's CLK
* devices are clock-loaded
.subckt GATED CLK EN Q VGND VPWR
XN1 g CLK mid VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 mid EN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 g CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 g EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 gb g VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 gb g VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN4 Q gb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends GATED

* a device line that lost its model
.subckt SHORT CLK Q VGND VPWR
XN1 Q CLK VGND
.ends SHORT

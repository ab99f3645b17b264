* INV_X1 stand-in: an ideal linear inverter with 2.5 fF on its input that
* draws nothing from VPWR, so that four of them load an output with 10 fF
.subckt INV_X1 A VGND VNB VPB VPWR Y
Cin A VGND 2.5f
B1 Y VGND V = max(0, min(v(VPWR), v(VPWR) - v(A)))
.ends INV_X1

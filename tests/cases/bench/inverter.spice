* INV_X1 stand-in: a smooth ideal inverter that draws nothing from VPWR
.subckt INV_X1 A VGND VNB VPB VPWR Y
B1 Y VGND V = v(VPWR) / (1 + exp(40 * (v(A) - v(VPWR) / 2)))
.ends INV_X1

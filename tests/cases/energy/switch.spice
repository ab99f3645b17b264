* SWITCH: an inverter of switches with a 2 fF input capacitor, 20 kohm up
* and 10 kohm down, and a 20 fF node that VPWR charges through 5 kohm while
* A is high; the switches turn at 0.9 V, the 50 % point of the pin
.subckt SWITCH A VGND VNB VPB VPWR Y
Cin A VGND 2f
S1 VPWR Y VGND A up
S2 Y VGND A VGND down
S3 VPWR node A VGND charge
S4 node VGND VGND A discharge
Cnode node VGND 20f
.model up sw vt=-0.9 vh=0 ron=20k roff=1e12
.model down sw vt=0.9 vh=0 ron=10k roff=1e12
.model charge sw vt=0.9 vh=0 ron=5k roff=1e12
.model discharge sw vt=-0.9 vh=0 ron=1k roff=1e12
.ends SWITCH

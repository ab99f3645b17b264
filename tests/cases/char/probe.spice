* PROBE: a switch inverter with a 2 fF input capacitor, a 10 fF node charged
* from VPWR while A is high, and 1 Mohm from VPWR to VGND
.subckt PROBE A VGND VNB VPB VPWR Y
Cin A VGND 2f
S1 VPWR Y VGND A low
S2 Y VGND A VGND high
S3 VPWR node A VGND high
S4 node VGND VGND A low
Cnode node VGND 10f
Rleak VPWR VGND 1meg
.model high sw vt=0.9 vh=0 ron=10k roff=1e12
.model low sw vt=-0.9 vh=0 ron=10k roff=1e12
.ends PROBE

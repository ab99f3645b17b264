* TIES: a tie cell of resistors, HI 5 kohm from VPWR, LO 10 kohm from VGND,
* and 1.8 Mohm across the rails, so 1 uA of leakage at 1.8 V; at 10 uA HI
* drops by 50 mV and LO by 100 mV
.subckt TIES HI LO VGND VNB VPB VPWR
Rhi VPWR HI 5k
Rlo LO VGND 10k
Rleak VPWR VGND 1.8meg
.ends TIES

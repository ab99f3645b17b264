* RC_STAGE: an ideal buffer behind 10 kohm, so that the output pole is set by the load
.subckt RC_STAGE A VGND VNB VPB VPWR Y
E1 drive VGND A VGND 1
R1 drive Y 10k
.ends RC_STAGE

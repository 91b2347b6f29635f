.SUBCKT iv_inv_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5555 l=0.2
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.755 l=0.22
.ENDS

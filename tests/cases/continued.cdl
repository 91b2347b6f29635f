* continuation lines and a kit-style model name
.SUBCKT iv_inv_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB nfet_01v8
+ w=0.555 l=0.2
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.755u l=2.2e-7
.ENDS

* iv_inv_1 with an nfet model that the kit does not have
.subckt iv_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_nokit w=0.555 l=0.2
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.755 l=0.22
.ends iv_inv_1

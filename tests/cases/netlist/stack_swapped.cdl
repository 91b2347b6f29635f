* B nearest VGND, A nearest Y
.SUBCKT stack A B VGND VNB VPB VPWR Y
XN0 X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XN1 Y A X VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
.ENDS

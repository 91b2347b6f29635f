.SUBCKT stack A B C D VGND VNB VPB VPWR Y
XN0 X1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XN1 Y B X1 VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XN2 X2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XN3 Y D X2 VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
.ENDS

* XN2 pulls the inner node X to VGND
.SUBCKT stack A B C VGND VNB VPB VPWR Y
XN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XN1 Y B X VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XN2 X C VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
.ENDS

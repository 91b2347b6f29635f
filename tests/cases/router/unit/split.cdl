* A transmission gate whose nfet and pfet share one gate column, between two inverters.
.SUBCKT split A CK CKB Y VGND VNB VPB VPWR
XN0 B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 B A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTN M CK B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M CKB B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

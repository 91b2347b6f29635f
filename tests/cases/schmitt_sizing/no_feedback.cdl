* A plain stacked inverter: neither feedback device is there.
.SUBCKT iv_schmitt_1 A VGND VNB VPB VPWR Y
XN0 XN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.3
XN1 Y A XN VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.66
XP0 XP A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.755 l=0.15
XP1 Y A XP VPB sky130_fd_pr__pfet_01v8 w=0.755 l=0.15
.ENDS

.SUBCKT loop_schmitt A VGND VNB VPB VPWR Y
* The forward element of every candidate latch, in one finger per device at the least width.
XN0 XN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y A XN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 VPWR Y XN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP0 XP A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP1 Y A XP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP2 VGND Y XP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ENDS

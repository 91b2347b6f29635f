* Three inverters in a chain, drawn in shared diffusion so that their nets crowd the channel.
.SUBCKT chain3 A D VGND VNB VPB VPWR
XN0 B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 B A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 C B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 C B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 D C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 D C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

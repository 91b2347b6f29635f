.SUBCKT rt_buf2 A Z VGND VNB VPB VPWR
* Two inverters, one in each row of a two-row cell. Y leaves the lower row's diffusion and reaches
* the upper inverter's gate on a poly crossing under the middle rail.
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 Z Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

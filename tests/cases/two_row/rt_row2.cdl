.SUBCKT rt_row2 A D G M0 M1 Z VGND VNB VPB VPWR
* One net of each crossing kind under the middle rail of a two-row cell: D on poly over a break in
* both p bands, G on a gate line that holds a pfet in each row, and Y from the lower row's diffusion
* to the upper inverter's gate.
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XG0 M0 G D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XG1 M1 G D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Z Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

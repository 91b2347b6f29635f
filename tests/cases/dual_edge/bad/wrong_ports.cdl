.SUBCKT wrong_ports D CLK VGND VNB VPB VPWR Q
* The flip-flop's ports in another order than the kit's.
XON Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP Q D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT rt_flop24 D CLK Q VGND VNB VPB VPWR
* All devices at w=0.42 l=0.15 are a study sizing only.
* The master's feedback pfet and the slave's feedback nfet have their clocked device at the rail, so that
* the two latches share gate columns without a split.

* CLOCK
XCN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCN1 CK CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCP1 CK CKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* INPUT
XDN DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* MASTER
XTN_M M CKB DB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_M M CK DB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIN_M Y_M M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP_M Y_M M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XFN0_M SN_M Y_M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN1_M M CK SN_M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP1_M SP_M CKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XFP0_M M Y_M SP_M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SLAVE
XTN_S S CK Y_M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_S S CKB Y_M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIN_S Y_S S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP_S Y_S S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XFN1_S SN_S CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN0_S S Y_S SN_S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP0_S SP_S Y_S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XFP1_S S CK SP_S VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUT
XON Q Y_S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP Q Y_S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

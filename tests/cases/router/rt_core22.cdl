.SUBCKT rt_core22 D CK CKB Q VGND VNB VPB VPWR
* Loop, input-gate and feedback pfets at l=0.25 are a study sizing only.

* LATCH P
XTN_P M_P CK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_P M_P CKB D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XIN_P Y_P M_P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP_P Y_P M_P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFN0_P SN_P Y_P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN1_P M_P CKB SN_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP0_P SP_P Y_P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFP1_P M_P CK SP_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* LATCH N
XTN_N M_N CKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_N M_N CK D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XIN_N Y_N M_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP_N Y_N M_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFN0_N SN_N Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN1_N M_N CK SN_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP0_N SP_N Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFP1_N M_N CKB SP_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* MULTIPLEXER
XMN_N Z CK Y_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_N Z CKB Y_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_P Z CKB Y_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_P Z CK Y_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUT
XON Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP Q Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

.SUBCKT iv_dedfxtp_1 CLK D VGND VNB VPB VPWR Q
* Latch P is open while CLK is high and latch N while CLK is low, and the multiplexer passes the
* closed one to the output inverter. Each latch's forward element is a Schmitt-trigger inverter, and
* a clocked inverter closes its loop. CK passes through an always-on transmission gate so that it has
* the same depth from CLK as CKB.
* The loops, the multiplexer and the output inverter use 0.25 um devices, because at a sagged supply
* an nfet at 0.15 um carries far less than one at 0.25 um and a pfet at 0.15 um leaks far more. The
* input pfets are 0.30 um long to leak less into a held 0 than the feedback nfets carry. The lengths
* of the always-on gate set the skew.

* CLOCK STAGE
XCN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.2
XCP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.755 l=0.2
XAN CK VPWR CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XAP CK VGND CLK VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.22

* LATCH P
XTN_P M_P CK D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_P M_P CKB D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XN0_P XN_P M_P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN1_P Y_P M_P XN_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2_P VPWR Y_P XN_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP0_P XP_P M_P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP1_P Y_P M_P XP_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP2_P VGND Y_P XP_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFN0_P SN_P Y_P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFN1_P M_P CKB SN_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFP0_P SP_P Y_P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFP1_P M_P CK SP_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* LATCH N
XTN_N M_N CKB D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_N M_N CK D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XN0_N XN_N M_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN1_N Y_N M_N XN_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2_N VPWR Y_N XN_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP0_N XP_N M_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP1_N Y_N M_N XP_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP2_N VGND Y_N XP_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFN0_N SN_N Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFN1_N M_N CK SN_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFP0_N SP_N Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFP1_N M_N CKB SP_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* MULTIPLEXER
XMN_N Z CK Y_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP_N Z CKB Y_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XMN_P Z CKB Y_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP_P Z CK Y_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* OUTPUT
XON Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XOP Q Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.25
.ENDS

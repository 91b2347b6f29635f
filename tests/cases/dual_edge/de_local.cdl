.SUBCKT de_local CLK D VGND VNB VPB VPWR Q
* The circuit and sizing of iv_dedfxtp_1, with a clock stage for each latch instead of one shared
* stage. Stage P makes CK_P and CKB_P for latch P and the multiplexer half that passes Y_P, and stage
* N makes CK_N and CKB_N for latch N and the half that passes Y_N, so that only CLK, D and Z run the
* length of the row. Both stages keep the devices of the cell's one stage. A smaller pair may serve
* later, because each stage now drives about half the gates.

* CLOCK STAGE P
XCN_P CKB_P CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.2
XCP_P CKB_P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.755 l=0.2
XAN_P CK_P VPWR CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XAP_P CK_P VGND CLK VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.22

* CLOCK STAGE N
XCN_N CKB_N CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.2
XCP_N CKB_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.755 l=0.2
XAN_N CK_N VPWR CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XAP_N CK_N VGND CLK VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.22

* LATCH P
XTN_P M_P CK_P D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_P M_P CKB_P D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XN0_P XN_P M_P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN1_P Y_P M_P XN_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2_P VPWR Y_P XN_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP0_P XP_P M_P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP1_P Y_P M_P XP_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP2_P VGND Y_P XP_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFN0_P SN_P Y_P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFN1_P M_P CKB_P SN_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFP0_P SP_P Y_P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFP1_P M_P CK_P SP_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* LATCH N
XTN_N M_N CKB_N D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP_N M_N CK_N D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XN0_N XN_N M_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN1_N Y_N M_N XN_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2_N VPWR Y_N XN_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP0_N XP_N M_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP1_N Y_N M_N XP_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP2_N VGND Y_N XP_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFN0_N SN_N Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFN1_N M_N CK_N SN_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XFP0_N SP_N Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFP1_N M_N CKB_N SP_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* MULTIPLEXER
XMN_N Z CK_N Y_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP_N Z CKB_N Y_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XMN_P Z CKB_P Y_P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP_P Z CK_P Y_P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* OUTPUT
XON Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XOP Q Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.25
.ENDS

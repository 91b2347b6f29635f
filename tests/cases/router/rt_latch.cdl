.SUBCKT rt_latch D CK CKB Q VGND VNB VPB VPWR
* Loop, input-gate and feedback pfets at l=0.25 are a study sizing only.

* INPUT BUFFER
XDN DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP DB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* INPUT GATE
XTN M CK DB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M CKB DB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* FORWARD INVERTER
XIN Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* CLOCKED FEEDBACK
XFN0 SN Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN1 M CKB SN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP0 SP Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFP1 M CK SP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* OUTPUT
XON Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XOP Q M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.755 l=0.15
.ENDS

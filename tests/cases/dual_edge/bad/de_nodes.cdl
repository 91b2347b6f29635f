.SUBCKT de_nodes CLK D VGND VNB VPB VPWR Q
* One latch opened by a short pulse after each CLK edge. The pulse generator compares CK and CKB with
* copies of themselves delayed by two inverters: the transmission gate that is on passes the phase
* that has just switched to X until the delayed pair turns it off and the other gate on. Both edges
* take the same path through phases of equal depth.

* CLOCK STAGE
XCN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XCP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XAN CK VPWR CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.22
XAP CK VGND CLK VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.22

* DELAYED PAIR
XB1N B1 CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB1P B1 CKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XB2N BD B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB2P BD B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XK1N K1 CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XK1P K1 CK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XK2N KD K1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XK2P KD K1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

* PULSE
XXN1 X KD CK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXP1 X BD CK VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XXN2 X BD CKB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXP2 X KD CKB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPN P X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPP P X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* LATCH
XTN M P D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP M X D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XN0 XN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y M XN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 VPWR Y XN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP0 XP M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP1 Y M XP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP2 VGND Y XP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFN0 SN Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFN1 M X SN VNB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFP0 SP Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XFP1 M P SP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* OUTPUT
XON Q Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOP Q Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ENDS

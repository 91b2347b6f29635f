* Two transmission gates in series on one clock phase, so that each band's gates share a net.
.SUBCKT tgpair B CK CKB Y VGND VNB VPB VPWR
XT1N M CK B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P M CKB B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT2N Y CK M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2P Y CKB M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

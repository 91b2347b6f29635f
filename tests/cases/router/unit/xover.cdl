* Two transmission gates in series whose clocks cross between their split columns.
.SUBCKT xover B CK CKB Y VGND VNB VPB VPWR
XT1N M CK B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P M CKB B VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT2N Y CKB M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2P Y CK M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS

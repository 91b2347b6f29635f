* A multiplexer in the style of a Magic rc extraction: each net's pieces are NET__SUFFIX nodes
* joined by resistors, and the transistors carry area and perimeter parameters.
.subckt rc_mux CLK D VGND VNB VPB VPWR Q
X1 z__a_1t1 ck__a_2t6 y_n__a_3t1 VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.37 as=0.33 ps=2.39 w=0.42 l=0.25
X2 z__a_1t0 ck__a_2t3 y_p__a_4t0 VPB sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.37 as=0.33 ps=2.39 w=0.42 l=0.25
X3 z__a_1t3 ckb__a_5t5 y_n__a_3t0 VPB sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.39 as=0.12 ps=1.39 w=0.42 l=0.25
X4 y_p__a_4t1 ckb__a_5t2 z__a_1t2 VNB sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.39 as=0.12 ps=1.39 w=0.42 l=0.25
X5 ckb__a_5t1 CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.64 as=0.42 ps=2.64 w=0.555 l=0.2
Rw1 ck__a_2t6 ck__a_2t3 817.2
Rw2 ckb__a_5t5 ckb__a_5t2 694.1
Rw3 ckb__a_5t1 ckb__a_5t5 300
.ends

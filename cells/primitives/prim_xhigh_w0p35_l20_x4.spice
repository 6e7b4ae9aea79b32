.subckt prim_xhigh_w0p35_l20_x4 r0 r1 sub
XR1 r0 n1 sub sky130_fd_pr__res_xhigh_po w=0.35 l=20
XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po w=0.35 l=20
XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po w=0.35 l=20
XR4 n3 r1 sub sky130_fd_pr__res_xhigh_po w=0.35 l=20
.ends

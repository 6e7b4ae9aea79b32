.subckt prim_xhigh_w0p35_l135p6_snake r0 r1 sub
XR1 r0 r1 sub sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
.ends

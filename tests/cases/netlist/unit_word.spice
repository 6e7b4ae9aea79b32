.subckt one a b
xr1 a b a sky130_fd_pr__res_xhigh_po w=0.35 l=20um
.ends

.subckt one a b
xc a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc a b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends

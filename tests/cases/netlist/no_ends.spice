.subckt one a b
xc a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5

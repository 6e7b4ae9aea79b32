.subckt one a b
xc a b sky130_fd_pr__cap_mim_m3_1 w={wc} l=5
.ends

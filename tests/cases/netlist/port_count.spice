.subckt one a b
x1 a b two
.ends
.subckt two a
xc a a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

.subckt prim_mim_w20_l20 c0 c1
XC1 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends

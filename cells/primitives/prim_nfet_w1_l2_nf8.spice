.subckt prim_nfet_w1_l2_nf8 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=8
.ends

.subckt prim_nfet_w1_l20_nf1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=20
.ends

.subckt prim_nfet_w1_l12p5_nf3_dummy10 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=12.5 m=3
.ends

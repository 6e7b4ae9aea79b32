.subckt prim_nfet_w0p5_l1_nf4_dummy d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 m=4
.ends

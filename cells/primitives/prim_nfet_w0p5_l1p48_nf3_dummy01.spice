.subckt prim_nfet_w0p5_l1p48_nf3_dummy01 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.48 m=3
.ends

.subckt prim_pfet_w0p42_l20_nf1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends

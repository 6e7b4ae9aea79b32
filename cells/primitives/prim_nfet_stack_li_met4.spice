.subckt prim_nfet_stack_li_met4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2
.ends

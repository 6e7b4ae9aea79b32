.subckt prim_ptap_stack_li_met4 sub
.ends

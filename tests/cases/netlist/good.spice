* Reader case: continuations, comments and case

.SUBCKT Pair a B vss
XM1 a B vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5
+ L=1.48 ; the length
* a comment between continuation lines
+ M=4
xr1 a b vss sky130_fd_pr__res_xhigh_po w = 0.35 l = 135.6 $ inline comment
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2
.ENDS Pair

.subckt top in out vss
x1 in out vss PAIR
xlate out vss later
.ends

.subckt later p q
xc p q sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
.end
this line follows .end and is not read

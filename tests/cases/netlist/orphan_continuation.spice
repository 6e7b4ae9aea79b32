+ w=1
.subckt one a b
.ends

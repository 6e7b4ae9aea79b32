.subckt one a b
r1 a b 10k
.ends

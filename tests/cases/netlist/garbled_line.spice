.subckt one a b
xr1 = = w
.ends

.include other.spice
.subckt one a b
.ends

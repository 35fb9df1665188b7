.subckt wireloads a b
c1 a b 10f
.ends

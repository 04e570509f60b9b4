.subckt empty a b
R1 a b 1k
.ends

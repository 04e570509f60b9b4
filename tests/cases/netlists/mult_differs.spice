.subckt pair vdd in out
XM1 in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 mult=10 m=10
XM2 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 mult=1 m=10
.ends

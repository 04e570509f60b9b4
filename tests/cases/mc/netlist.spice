* potentiostat, extracted by Magic
.subckt potentiostat vdd vss re ce iout vout
X0 in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=10
X1 iout in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=10
.ends

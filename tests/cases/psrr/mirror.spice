* output mirror and front end in the form of the extracted layout, for the study's node search
.subckt potentiostat vdd vss re ce iout vout
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=0 ps=0 w=20 l=10
X1 x2_mid in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=10
X2 in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=10
X3 iout vcas x2_mid vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=3
X4 x2_mid in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=10
X5 in in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=10
X6 iout vcas x2_mid vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=3
X7 vcas vcas x1_nb1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3.19 pd=22.58 as=3.19 ps=22.58 w=11 l=3
X8 vcas x1_nr vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=4
X9 in g4 ce vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X10 g4 re vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=6
X11 net_220_78_n141_655 vout vss sky130_fd_pr__res_high_po_1p41 l=30.72
Cw21 in x2_mid 4.74758e-14
Cw24 iout vcas 2.83653e-14
.ends potentiostat

* made-up netlist in the form of the fault's extraction before the p+ strip was moved: RF's joints on vss
.subckt potentiostat vdd vss re ce iout vout
X0 g4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.22 pd=36.58 as=5.22 ps=36.58 w=18 l=20
X1 pd na nr vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=4
X2 pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=20
X3 vss pd vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X4 vss net_25_0_n1_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X5 net_25_0_n1_0 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X6 vss net_20_5_n1_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X7 vss net_20_5_n1_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X8 vss pb vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X9 nr vss vss sky130_fd_pr__res_xhigh_po_0p69 l=26.06
Cw0 na pd 2.7e-14
Cw1 na vdd 1.1e-14
Cw2 na vss 2.3e-14
.ends potentiostat

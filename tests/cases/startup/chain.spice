* made-up netlist in the form of the fault's extraction with RF whole, nets named as Magic names them
.subckt potentiostat vdd vss re ce iout vout
X0 g4 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.22 pd=36.58 as=5.22 ps=36.58 w=18 l=20
X4 x1_pd x1_na x1_nr vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=4
X6 x1_pd x1_pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=20
X49 x1_na x1_pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=20
X79 vcas x1_nr vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=4
X90 net_27_86_n132_01 x1_pd vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X113 net_27_86_n132_01 net_27_03_n160_81 vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X114 net_14_33_n135_75 x1_nr vss sky130_fd_pr__res_xhigh_po_0p69 l=26.06
X117 x1_na x1_nr vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=4
X122 net_26_2_n132_01 pbias vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
X60 net_14_33_n135_75 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=26.06
X64 net_26_2_n132_01 net_27_03_n160_81 vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8
Cw95 pbias x1_pd 5.46007e-15
Cw108 vdd x1_na 1.13392e-14
Cw114 vss x1_na 2.35906e-14
Cw121 x1_na x1_pd 2.73241e-14
.ends potentiostat

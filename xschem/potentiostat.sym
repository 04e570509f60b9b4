v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
description="op-amp-free potentiostat with its bias tree and output mirror"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -100 -20 -80 -20 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
L 7 -100 20 -80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout function="2.7 to 3.6 V, 3.3 V nominal"}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout function="block ground and working electrode"}
B 5 -102.5 -22.5 -97.5 -17.5 {name=re dir=in function="reference electrode (M2 gate)"}
B 5 97.5 -22.5 102.5 -17.5 {name=ce dir=out function="counter electrode (M4 source)"}
B 5 97.5 17.5 102.5 22.5 {name=iout dir=out function="mirrored sensor current"}
B 5 -102.5 17.5 -97.5 22.5 {name=vout dir=in function="top of RL; tie to iout for a voltage output"}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}
T {vdd} 4 -58 0 0 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
T {re} -76 -26 0 0 0.15 0.15 {}
T {ce} 76 -26 0 1 0.15 0.15 {}
T {iout} 76 14 0 1 0.15 0.15 {}
T {vout} -76 14 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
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
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=re dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ce dir=out}
B 5 97.5 17.5 102.5 22.5 {name=iout dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vout dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}
T {vdd} 4 -58 0 0 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
T {re} -76 -26 0 0 0.15 0.15 {}
T {ce} 76 -26 0 1 0.15 0.15 {}
T {iout} 76 14 0 1 0.15 0.15 {}
T {vout} -76 14 0 0 0.15 0.15 {}

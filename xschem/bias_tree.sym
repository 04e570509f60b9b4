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
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 7 80 40 100 40 {}
L 7 -100 0 -80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=pbias dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vcas dir=out}
B 5 97.5 37.5 102.5 42.5 {name=spare dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcp dir=out}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}
T {vdd} 4 -58 0 0 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
T {pbias} 76 -46 0 1 0.15 0.15 {}
T {vcas} 76 -6 0 1 0.15 0.15 {}
T {spare} 76 34 0 1 0.15 0.15 {}
T {vcp} -76 -6 0 0 0.15 0.15 {}

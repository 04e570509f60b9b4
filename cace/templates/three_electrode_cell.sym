v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist three_electrode_cell cdl_we=@cdl_we r_we=@r_we r_ce=@r_ce r_s1=@r_s1 r_s2=@r_s2 r_re=@r_re noisy=@noisy"
template="name=xcell cdl_we=200n r_we=100k r_ce=2k r_s1=200 r_s2=200 r_re=5k noisy=1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 0 80 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ce dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=re dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=we dir=inout}
T {three-electrode cell} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
T {ce} -56 -28 0 0 0.15 0.15 {}
T {re} -56 12 0 0 0.15 0.15 {}
T {we} 56 -8 0 1 0.15 0.15 {}

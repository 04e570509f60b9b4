v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {output mirror: M3 diode through Mc3, M5 mirror, Mc5 cascode} 40 -520 0 0 0.4 0.4 {}
N 220 -330 220 -360 {lab=vdd}
N 220 -270 220 -240 {lab=m3d}
N 220 -240 220 -190 {lab=m3d}
N 220 -130 220 -100 {lab=in}
N 180 -160 140 -160 {lab=vcas}
N 220 -160 260 -160 {lab=vdd}
N 180 -300 140 -300 {lab=in}
N 220 -300 260 -300 {lab=vdd}
N 460 -330 460 -360 {lab=vdd}
N 460 -270 460 -240 {lab=mid}
N 420 -300 380 -300 {lab=in}
N 460 -300 500 -300 {lab=vdd}
N 460 -130 460 -100 {lab=out}
N 420 -160 380 -160 {lab=vcas}
N 460 -160 500 -160 {lab=vdd}
N 460 -240 460 -190 {lab=mid}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=M3
L=10
W=26
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -300 0 0 {name=M5
L=10
W=26
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -160 0 0 {name=Mc3
L=3
W=26
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -160 0 0 {name=Mc5
L=3
W=26
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -360 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 140 -300 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 -300 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -360 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 500 -300 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -160 0 0 {name=l8 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 500 -160 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -100 0 0 {name=l10 sig_type=std_logic lab=out}
C {iopin.sym} 60 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} 60 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -400 0 0 {name=p3 lab=in}
C {ipin.sym} 80 -370 0 0 {name=p4 lab=vcas}
C {opin.sym} 600 -460 0 0 {name=p5 lab=out}
C {lab_pin.sym} 460 -240 2 0 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 -240 2 0 {name=l12 sig_type=std_logic lab=m3d}
C {lab_pin.sym} 140 -160 0 0 {name=l13 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 260 -160 2 0 {name=l14 sig_type=std_logic lab=vdd}

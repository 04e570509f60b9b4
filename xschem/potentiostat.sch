v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {potentiostat: bias tree, M1 with its cascode Mc1, M2, M4, output mirror, RL, compensation} 40 -520 0 0 0.4 0.4 {}
N 200 -340 200 -370 {lab=vdd}
N 200 -180 200 -150 {lab=vss}
N 300 -300 340 -300 {lab=pbias}
N 300 -260 340 -260 {lab=vcas}
N 300 -220 340 -220 {lab=vss}
N 100 -260 60 -260 {lab=vcp}
N 580 -330 580 -360 {lab=vdd}
N 580 -270 580 -250 {lab=d1}
N 580 -210 580 -190 {lab=g4}
N 740 -330 740 -360 {lab=d1}
N 740 -270 740 -240 {lab=g4}
N 700 -300 680 -300 {lab=vcp}
N 740 -300 770 -300 {lab=vdd}
N 540 -300 500 -300 {lab=pbias}
N 580 -300 620 -300 {lab=vdd}
N 580 -130 580 -100 {lab=vss}
N 540 -160 500 -160 {lab=re}
N 580 -160 620 -160 {lab=vss}
N 880 -330 880 -360 {lab=in}
N 880 -270 880 -240 {lab=ce}
N 840 -300 800 -300 {lab=g4}
N 880 -300 920 -300 {lab=vss}
N 880 -50 880 -80 {lab=vss}
N 880 10 880 40 {lab=vss}
N 840 -20 800 -20 {lab=g4}
N 880 -20 920 -20 {lab=vss}
N 1200 -340 1200 -370 {lab=vdd}
N 1200 -180 1200 -150 {lab=vss}
N 1120 -280 1080 -280 {lab=in}
N 1120 -240 1080 -240 {lab=vcas}
N 1280 -260 1320 -260 {lab=iout}
N 1520 -330 1520 -360 {lab=vout}
N 1520 -270 1520 -240 {lab=vss}
N 1500 -300 1460 -300 {lab=vss}
C {bias_tree.sym} 200 -260 0 0 {name=x1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -300 0 0 {name=M1
L=20
W=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -300 0 0 {name=Mc1
L=5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -160 0 0 {name=M2
L=5
W=26
nf=1
mult=18
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -300 0 0 {name=M4
L=1
W=18
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -20 0 0 {name=MCC
L=9
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {output_mirror.sym} 1200 -260 0 0 {name=x2}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 -300 0 0 {name=RL
L=61.44
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {lab_pin.sym} 200 -370 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -150 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -300 2 0 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 -260 2 0 {name=l4 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 340 -220 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -260 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 -360 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -210 2 0 {name=l7 sig_type=std_logic lab=g4}
C {lab_pin.sym} 580 -250 2 0 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 -360 0 0 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 740 -240 0 0 {name=l31 sig_type=std_logic lab=g4}
C {lab_pin.sym} 680 -300 0 0 {name=l32 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 770 -300 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -300 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -160 0 0 {name=l11 sig_type=std_logic lab=re}
C {lab_pin.sym} 620 -160 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -360 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 880 -240 0 0 {name=l14 sig_type=std_logic lab=ce}
C {lab_pin.sym} 800 -300 0 0 {name=l15 sig_type=std_logic lab=g4}
C {lab_pin.sym} 920 -300 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -80 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 40 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -20 0 0 {name=l19 sig_type=std_logic lab=g4}
C {lab_pin.sym} 920 -20 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -370 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -150 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -280 0 0 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} 1080 -240 0 0 {name=l24 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1320 -260 2 0 {name=l25 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1520 -360 0 0 {name=l26 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1520 -240 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {iopin.sym} 60 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} 60 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -400 0 0 {name=p3 lab=re}
C {opin.sym} 600 -460 0 0 {name=p4 lab=ce}
C {opin.sym} 600 -430 0 0 {name=p5 lab=iout}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=vout}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias tree: threshold-referenced core, start-up, gate filter, cascode biases, spare} 40 -520 0 0 0.4 0.4 {}
N 160 -330 160 -360 {lab=vdd}
N 160 -270 160 -230 {lab=pd}
N 160 -230 160 -190 {lab=pd}
N 120 -300 80 -300 {lab=pd}
N 160 -300 200 -300 {lab=vdd}
N 160 -130 160 -90 {lab=nr}
N 160 -90 160 -50 {lab=nr}
N 120 -160 80 -160 {lab=na}
N 160 -160 200 -160 {lab=vss}
N 160 10 160 40 {lab=vss}
N 140 -20 100 -20 {lab=vss}
N 460 -330 460 -360 {lab=vdd}
N 460 -270 460 -230 {lab=na}
N 460 -230 460 -190 {lab=na}
N 420 -300 380 -300 {lab=pd}
N 460 -300 500 -300 {lab=vdd}
N 460 -130 460 -100 {lab=vss}
N 420 -160 380 -160 {lab=nr}
N 460 -160 500 -160 {lab=vss}
N 760 -330 760 -360 {lab=vdd}
N 760 -270 760 -230 {lab=s1}
N 760 -230 760 -190 {lab=s1}
N 720 -300 680 -300 {lab=vss}
N 760 -300 800 -300 {lab=vdd}
N 760 -130 760 -90 {lab=s2}
N 760 -90 760 -50 {lab=s2}
N 720 -160 680 -160 {lab=vss}
N 760 -160 800 -160 {lab=vdd}
N 760 10 760 50 {lab=s3}
N 760 50 760 90 {lab=s3}
N 720 -20 680 -20 {lab=vss}
N 760 -20 800 -20 {lab=vdd}
N 760 150 760 190 {lab=s4}
N 760 190 760 230 {lab=s4}
N 720 120 680 120 {lab=vss}
N 760 120 800 120 {lab=vdd}
N 760 290 760 330 {lab=s5}
N 760 330 760 370 {lab=s5}
N 720 260 680 260 {lab=vss}
N 760 260 800 260 {lab=vdd}
N 760 430 760 460 {lab=s6}
N 720 400 680 400 {lab=vss}
N 760 400 800 400 {lab=vdd}
N 1060 -330 1060 -360 {lab=s6}
N 1060 -270 1060 -230 {lab=s7}
N 1060 -230 1060 -190 {lab=s7}
N 1020 -300 980 -300 {lab=vss}
N 1060 -300 1100 -300 {lab=vdd}
N 1060 -130 1060 -90 {lab=s8}
N 1060 -90 1060 -50 {lab=s8}
N 1020 -160 980 -160 {lab=vss}
N 1060 -160 1100 -160 {lab=vdd}
N 1060 10 1060 50 {lab=s9}
N 1060 50 1060 90 {lab=s9}
N 1020 -20 980 -20 {lab=vss}
N 1060 -20 1100 -20 {lab=vdd}
N 1060 150 1060 190 {lab=s10}
N 1060 190 1060 230 {lab=s10}
N 1020 120 980 120 {lab=vss}
N 1060 120 1100 120 {lab=vdd}
N 1060 290 1060 330 {lab=s11}
N 1060 330 1060 370 {lab=s11}
N 1020 260 980 260 {lab=vss}
N 1060 260 1100 260 {lab=vdd}
N 1060 430 1060 470 {lab=x}
N 1060 470 1060 510 {lab=x}
N 1020 400 980 400 {lab=vss}
N 1060 400 1100 400 {lab=vdd}
N 1060 570 1060 600 {lab=vss}
N 1020 540 980 540 {lab=nr}
N 1060 540 1100 540 {lab=vss}
N 1360 -330 1360 -360 {lab=pd}
N 1360 -270 1360 -240 {lab=nr}
N 1320 -300 1280 -300 {lab=x}
N 1360 -300 1400 -300 {lab=vss}
N 1660 -330 1660 -360 {lab=vdd}
N 1660 -270 1660 -230 {lab=vcas}
N 1660 -230 1660 -50 {lab=vcas}
N 1620 -300 1580 -300 {lab=vcas}
N 1660 -300 1700 -300 {lab=vdd}
N 1660 10 1660 40 {lab=vss}
N 1620 -20 1580 -20 {lab=nr}
N 1660 -20 1700 -20 {lab=vss}
N 1960 -330 1960 -360 {lab=vdd}
N 1960 -270 1960 -240 {lab=spare}
N 1920 -300 1880 -300 {lab=vdd}
N 1960 -300 2000 -300 {lab=vdd}
N 1960 -50 1960 -80 {lab=vdd}
N 1960 10 1960 40 {lab=vdd}
N 1920 -20 1880 -20 {lab=pbias}
N 1960 -20 2000 -20 {lab=vdd}
N 2260 -330 2260 -360 {lab=pd}
N 2260 -270 2260 -240 {lab=pbias}
N 2240 -300 2200 -300 {lab=vss}
N 2560 -330 2560 -360 {lab=vdd}
N 2560 -270 2560 -230 {lab=vcp}
N 2560 -230 2560 -190 {lab=vcp}
N 2520 -300 2480 -300 {lab=vcp}
N 2560 -300 2600 -300 {lab=vdd}
N 2560 -130 2560 -100 {lab=vss}
N 2520 -160 2480 -160 {lab=nr}
N 2560 -160 2600 -160 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -300 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -160 0 0 {name=MB
L=4
W=15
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
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 160 -20 0 0 {name=RREF
L=260.6
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -300 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -160 0 0 {name=MA
L=4
W=15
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -300 0 0 {name=MS1
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -160 0 0 {name=MS2
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -20 0 0 {name=MS3
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 120 0 0 {name=MS4
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 260 0 0 {name=MS5
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 400 0 0 {name=MS6
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -300 0 0 {name=MS7
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -160 0 0 {name=MS8
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -20 0 0 {name=MS9
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 120 0 0 {name=MS10
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 260 0 0 {name=MS11
L=20
W=0.42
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 400 0 0 {name=MS12
L=20
W=0.42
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 540 0 0 {name=MS13
L=4
W=15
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -300 0 0 {name=MS14
L=1
W=1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 -300 0 0 {name=MPB1
L=20
W=2.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -20 0 0 {name=MCB
L=4
W=15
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 -300 0 0 {name=MSP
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 -20 0 0 {name=MCF
L=10
W=89
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2260 -300 0 0 {name=RF
L=321.6
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 -300 0 0 {name=MPC
L=20
W=1.75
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 -160 0 0 {name=MCN
L=4
W=7.5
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
C {lab_pin.sym} 160 -360 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -230 2 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 200 -300 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -90 2 0 {name=l5 sig_type=std_logic lab=nr}
C {lab_pin.sym} 80 -160 0 0 {name=l6 sig_type=std_logic lab=na}
C {lab_pin.sym} 200 -160 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 40 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -20 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -360 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -230 2 0 {name=l11 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 -300 0 0 {name=l12 sig_type=std_logic lab=pd}
C {lab_pin.sym} 500 -300 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -160 0 0 {name=l15 sig_type=std_logic lab=nr}
C {lab_pin.sym} 500 -160 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -360 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -230 2 0 {name=l18 sig_type=std_logic lab=s1}
C {lab_pin.sym} 680 -300 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -300 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -90 2 0 {name=l21 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 -160 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -160 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 50 2 0 {name=l24 sig_type=std_logic lab=s3}
C {lab_pin.sym} 680 -20 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -20 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 190 2 0 {name=l27 sig_type=std_logic lab=s4}
C {lab_pin.sym} 680 120 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 120 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 330 2 0 {name=l30 sig_type=std_logic lab=s5}
C {lab_pin.sym} 680 260 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 260 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 460 0 0 {name=l33 sig_type=std_logic lab=s6}
C {lab_pin.sym} 680 400 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 400 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -360 0 0 {name=l36 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1060 -230 2 0 {name=l37 sig_type=std_logic lab=s7}
C {lab_pin.sym} 980 -300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -300 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -90 2 0 {name=l40 sig_type=std_logic lab=s8}
C {lab_pin.sym} 980 -160 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -160 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 50 2 0 {name=l43 sig_type=std_logic lab=s9}
C {lab_pin.sym} 980 -20 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -20 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 190 2 0 {name=l46 sig_type=std_logic lab=s10}
C {lab_pin.sym} 980 120 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 120 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 330 2 0 {name=l49 sig_type=std_logic lab=s11}
C {lab_pin.sym} 980 260 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 260 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 470 2 0 {name=l52 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 400 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 400 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 540 0 0 {name=l56 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1100 540 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -360 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1360 -240 0 0 {name=l59 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1280 -300 0 0 {name=l60 sig_type=std_logic lab=x}
C {lab_pin.sym} 1400 -300 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -360 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -230 2 0 {name=l63 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1580 -300 0 0 {name=l64 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1700 -300 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 40 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -20 0 0 {name=l70 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1700 -20 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -360 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 -240 0 0 {name=l73 sig_type=std_logic lab=spare}
C {lab_pin.sym} 1880 -300 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -300 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 -80 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 40 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -20 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2000 -20 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -360 0 0 {name=l80 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2260 -240 0 0 {name=l81 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2200 -300 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 -360 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 -230 2 0 {name=l84 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2480 -300 0 0 {name=l85 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2600 -300 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 -100 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -160 0 0 {name=l88 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2600 -160 2 0 {name=l89 sig_type=std_logic lab=vss}
C {iopin.sym} 60 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} 60 -430 0 0 {name=p2 lab=vss}
C {opin.sym} 600 -460 0 0 {name=p3 lab=pbias}
C {opin.sym} 600 -430 0 0 {name=p4 lab=vcas}
C {opin.sym} 600 -400 0 0 {name=p5 lab=spare}
C {opin.sym} 600 -370 0 0 {name=p6 lab=vcp}

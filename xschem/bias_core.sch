v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=RREF}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=PFEED}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=NFEED}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=ENB}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=PG}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=PG1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=2
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit, IC near 1.3 at 20 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2A
L=2
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=RREF}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M2 unit 1 of K = 4} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M2B
L=2
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=RREF}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M2 unit 2 of 4} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M2C
L=2
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 sig_type=std_logic lab=RREF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M2 unit 3 of 4} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M2D
L=2
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l18 sig_type=std_logic lab=RREF}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M2 unit 4 of 4, K set for gm R = 1} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MC1
L=2
W=80
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l22 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cascode, wide for low VGS, L = 2 for supply rejection} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MC2
L=2
W=80
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 280 0 1 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cascode, same as MC1} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MP1
L=2
W=160
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 220 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 280 0 1 {name=l30 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 380 250 0 0 {name=l31 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 420 250 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {mirror, VDSAT near 0.1 V, L = 2 for supply rejection} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MP2
L=2
W=160
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 220 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 280 0 1 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 780 250 0 0 {name=l35 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 820 250 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {mirror diode side, same as MP1} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MPC1
L=4
W=320
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l37 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l38 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l39 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {cascode, weak inversion, long: its VDS follows VDD} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 250 0 0 {name=MPC2
L=4
W=320
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l41 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l42 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l43 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {cascode, same as MPC1} 1660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 250 0 0 {name=MP3
L=2
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l46 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l47 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {quarter of MP1, 5 uA} 2060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPC3
L=4
W=80
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 20 530 0 1 {name=l50 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {quarter of MPC1} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MBN
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 1 {name=l53 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 420 530 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 500 0 0 {name=l55 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 420 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {narrow diode: VGS of MC1 plus 0.2 V} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MN3
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 1 {name=l57 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 820 530 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 500 0 0 {name=l59 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 820 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {quarter of M1, 5 uA} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MNC3
L=2
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l61 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l62 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l63 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {quarter of MC1} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 500 0 0 {name=MBP
L=1
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l66 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l67 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {narrow diode: VSG of MPC1 plus 0.2 V} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 500 0 0 {name=MFP
L=2
W=160
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l70 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l71 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {P feed, copy of MP1} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=MFPC
L=4
W=320
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 20 780 0 1 {name=l74 sig_type=std_logic lab=PFEED}
C {devices/lab_pin.sym} -20 750 0 0 {name=l75 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {P feed cascode, copy of MPC1} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 750 0 0 {name=MFN
L=2
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 720 0 1 {name=l77 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 420 780 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 750 0 0 {name=l79 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 750 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {N feed, copy of M1} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 750 0 0 {name=MFNC
L=2
W=80
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 720 0 1 {name=l81 sig_type=std_logic lab=NFEED}
C {devices/lab_pin.sym} 820 780 0 1 {name=l82 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 780 750 0 0 {name=l83 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 820 750 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {N feed cascode, copy of MC1} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MEP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l86 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l87 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {off pull-up} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 750 0 0 {name=MEP2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l90 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l91 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {off pull-up} 1660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=MEN1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l93 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l95 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {off pull-down} 2060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MEN2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l99 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {off pull-down} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MIP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 970 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l102 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l103 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {inverter, drives mirror_n switches} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MIN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 970 0 1 {name=l105 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l107 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {inverter} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MSU
L=10
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l110 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l111 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {weak pull-up, about 1 uA} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MSS
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l113 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l115 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {sense: sinks MSU once ngate is up} 1660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MSR
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l117 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l119 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {holds kick low while disabled} 2060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MSK1
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l121 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l123 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {pulls pgate down until the core runs} 60 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MSK2
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l125 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l127 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {pulls pcasc down, its bias needs ncasc} 460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l129 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {4.1 pF: dominant pole below the RREF pad zero} 60 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1500 0 0 {name=C2 m=1 value=80f}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {bottom-plate estimate of C1, m3 over substrate} 460 1540 0 0 0.2 0.2 {}

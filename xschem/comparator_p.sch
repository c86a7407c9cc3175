v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=INM}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=TAIL}
T {lvt in its own n-well on TAIL for headroom at ss, 32 um2 for offset} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2
L=2
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {matched to M1} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {lvt load keeps the pair out of triode at ff} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M4
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 420 230 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l15 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to M3} 490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M5
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 820 230 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l19 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {copy of the load, so the trip point sits at the balance point} 890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M6
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l22 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {weak pull-up near 1 uA} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M7
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l25 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {second half of the pull-up} 890 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {output inverter, full CMOS levels} 1290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l35 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {output inverter, minimum} 1290 180 0 0 0.2 0.2 {}

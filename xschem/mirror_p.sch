v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -760 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -720 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -300 -680 0 0 {name=p4 lab=PA}
C {devices/iopin.sym} -300 -640 0 0 {name=p5 lab=PB}
C {devices/iopin.sym} -300 -600 0 0 {name=p6 lab=PB1}
C {devices/iopin.sym} -300 -560 0 0 {name=p7 lab=SRC0}
C {devices/iopin.sym} -300 -520 0 0 {name=p8 lab=SRC1}
C {devices/iopin.sym} -300 -480 0 0 {name=p9 lab=SRC2}
C {devices/iopin.sym} -300 -440 0 0 {name=p10 lab=SRC3}
C {devices/iopin.sym} -300 -400 0 0 {name=p11 lab=TAIL0}
C {devices/iopin.sym} -300 -360 0 0 {name=p12 lab=TAIL1}
T {Wilson master} 150 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MT1
L=2
W=400
nf=8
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
C {devices/lab_pin.sym} 220 -230 2 0 {name=l1 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 220 -170 2 0 {name=l2 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 220 -200 2 0 {name=l4 sig_type=std_logic lab=PM}
T {top unit, wide for weak inversion, L 2 um for output resistance, own n-well at its source for headroom} 310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MB1
L=2.5
W=200
nf=8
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
C {devices/lab_pin.sym} 220 -430 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l6 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l7 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {bottom unit, W L 500 um2 for matching, overdrive near 0.08 V} 310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 500 -100 0 0 {name=DW1
model=model__parasitic__diode_ps2dn
area=1388.6
perim=158.4
}
C {devices/lab_pin.sym} 500 -70 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -130 2 0 {name=l10 sig_type=std_logic lab=PM}
T {n-well to substrate of MT1, estimate for a 53 x 26.2 um well} 560 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MT2
L=2
W=400
nf=8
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
C {devices/lab_pin.sym} 720 -230 2 0 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 720 -170 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l13 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l14 sig_type=std_logic lab=PB}
T {top unit, wide for weak inversion, L 2 um for output resistance, own n-well at its source for headroom} 810 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=MB2
L=2.5
W=200
nf=8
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
C {devices/lab_pin.sym} 720 -430 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -370 2 0 {name=l16 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l17 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 720 -400 2 0 {name=l18 sig_type=std_logic lab=VDD}
T {bottom unit, W L 500 um2 for matching, overdrive near 0.08 V} 810 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 1000 -100 0 0 {name=DW2
model=model__parasitic__diode_ps2dn
area=1388.6
perim=158.4
}
C {devices/lab_pin.sym} 1000 -70 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -130 2 0 {name=l20 sig_type=std_logic lab=PB}
T {n-well to substrate of MT2, estimate for a 53 x 26.2 um well} 1060 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MTO0
L=2
W=400
nf=8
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
C {devices/lab_pin.sym} 1220 -230 2 0 {name=l21 sig_type=std_logic lab=PMID0}
C {devices/lab_pin.sym} 1220 -170 2 0 {name=l22 sig_type=std_logic lab=SRC0}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l23 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1220 -200 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {top unit, wide for weak inversion, L 2 um for output resistance, n-well on VDD so no well charge reaches the output} 1310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MBO0
L=2.5
W=200
nf=8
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
C {devices/lab_pin.sym} 1220 -430 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -370 2 0 {name=l26 sig_type=std_logic lab=PMID0}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l27 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 -400 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {bottom unit, W L 500 um2 for matching, overdrive near 0.08 V} 1310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -200 0 0 {name=MTO1
L=2
W=400
nf=8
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
C {devices/lab_pin.sym} 1720 -230 2 0 {name=l29 sig_type=std_logic lab=PMID1}
C {devices/lab_pin.sym} 1720 -170 2 0 {name=l30 sig_type=std_logic lab=SRC1}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l31 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1720 -200 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {top unit, wide for weak inversion, L 2 um for output resistance, n-well on VDD so no well charge reaches the output} 1810 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=MBO1
L=2.5
W=200
nf=8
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
C {devices/lab_pin.sym} 1720 -430 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -370 2 0 {name=l34 sig_type=std_logic lab=PMID1}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l35 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1720 -400 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {bottom unit, W L 500 um2 for matching, overdrive near 0.08 V} 1810 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -200 0 0 {name=MTO2
L=2
W=400
nf=8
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
C {devices/lab_pin.sym} 2220 -230 2 0 {name=l37 sig_type=std_logic lab=PMID2}
C {devices/lab_pin.sym} 2220 -170 2 0 {name=l38 sig_type=std_logic lab=SRC2}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l39 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 2220 -200 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {top unit, wide for weak inversion, L 2 um for output resistance, n-well on VDD so no well charge reaches the output} 2310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=MBO2
L=2.5
W=200
nf=8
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
C {devices/lab_pin.sym} 2220 -430 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -370 2 0 {name=l42 sig_type=std_logic lab=PMID2}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l43 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2220 -400 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {bottom unit, W L 500 um2 for matching, overdrive near 0.08 V} 2310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -200 0 0 {name=MTO3
L=2
W=400
nf=8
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
C {devices/lab_pin.sym} 2720 -230 2 0 {name=l45 sig_type=std_logic lab=PMID3}
C {devices/lab_pin.sym} 2720 -170 2 0 {name=l46 sig_type=std_logic lab=SRC3}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l47 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 2720 -200 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {top unit, wide for weak inversion, L 2 um for output resistance, n-well on VDD so no well charge reaches the output} 2810 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -400 0 0 {name=MBO3
L=2.5
W=200
nf=8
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
C {devices/lab_pin.sym} 2720 -430 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -370 2 0 {name=l50 sig_type=std_logic lab=PMID3}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l51 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2720 -400 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {bottom unit, W L 500 um2 for matching, overdrive near 0.08 V} 2810 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -300 0 0 {name=MTAIL0
L=2.5
W=50
nf=2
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
C {devices/lab_pin.sym} 3220 -330 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -270 2 0 {name=l54 sig_type=std_logic lab=TAIL0}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l55 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3220 -300 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {5 uA comparator tail, quarter of a bottom unit} 3310 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -300 0 0 {name=MTAIL1
L=2.5
W=50
nf=2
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
C {devices/lab_pin.sym} 3720 -330 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 -270 2 0 {name=l58 sig_type=std_logic lab=TAIL1}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l59 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3720 -300 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {5 uA comparator tail, quarter of a bottom unit} 3810 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=MEN0
L=0.5
W=1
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
C {devices/lab_pin.sym} 3220 70 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 130 2 0 {name=l62 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l63 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3220 100 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {enable switch, regular threshold for low leakage} 3310 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=MEN1
L=0.5
W=1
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
C {devices/lab_pin.sym} 3720 70 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3720 130 2 0 {name=l66 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3680 100 0 0 {name=l67 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3720 100 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {enable switch, regular threshold for low leakage} 3810 80 0 0 0.25 0.25 {}
C {devices/capa.sym} 4300 -300 0 0 {name=CXPA
m=1
value=5f}
C {devices/lab_pin.sym} 4300 -330 2 0 {name=l69 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 4300 -270 2 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire-load estimate, line to the other rail} 4360 -320 0 0 0.25 0.25 {}
C {devices/capa.sym} 4300 100 0 0 {name=CXPB
m=1
value=2f}
C {devices/lab_pin.sym} 4300 70 2 0 {name=l71 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 4300 130 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {wire-load estimate, line shielded by its own rail} 4360 80 0 0 0.25 0.25 {}
C {devices/capa.sym} 4800 -300 0 0 {name=CBP
m=1
value=252f}
C {devices/lab_pin.sym} 4800 -330 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4800 -270 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {bottom plate of the PA and PB decoupling over substrate, estimate} 4860 -320 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=PA}
C {devices/iopin.sym} -300 -320 0 0 {name=p3 lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=CPA model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 2 0 {name=l1 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 100 -170 2 0 {name=l2 sig_type=std_logic lab=VDD}
T {about 9 pF, dominant pole of the Wilson loop} 200 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=CPB model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 2 0 {name=l3 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 700 -170 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {about 3.6 pF} 800 -220 0 0 0.25 0.25 {}
C {devices/capa.sym} 100 100 0 0 {name=CWPA
m=1
value=50f}
C {devices/lab_pin.sym} 100 70 2 0 {name=l5 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 100 130 2 0 {name=l6 sig_type=std_logic lab=VDD}
T {wire-load estimate, line to its own rail} 160 80 0 0 0.25 0.25 {}
C {devices/capa.sym} 700 100 0 0 {name=CWPB
m=1
value=50f}
C {devices/lab_pin.sym} 700 70 2 0 {name=l7 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 700 130 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {wire-load estimate, line to its own rail} 760 80 0 0 0.25 0.25 {}

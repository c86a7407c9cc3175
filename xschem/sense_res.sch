v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=SENSE_SNK}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=SENSE_SRC}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RSNK
L=52
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=SENSE_SNK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {25 kOhm at typical, body on VDD so the node rides with the supply} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=RSRC
L=52
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l4 sig_type=std_logic lab=SENSE_SRC}
C {devices/lab_pin.sym} 0 230 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {25 kOhm at typical, 0.5 V at 20 uA} 60 180 0 0 0.2 0.2 {}

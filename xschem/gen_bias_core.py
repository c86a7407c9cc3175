# types out bias_core.sch, devices on a grid with every pin labelled: python3 gen_bias_core.py OUTDIR
import sys

FET_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0')
# the pmos gate line leaves the cell twice and is joined above it, so a bench can open the
# loop there: PG carries the diode side, PG1 the gates that copy it
PORTS = ["VDD", "VSS", "EN", "RREF", "PFEED", "NFEED", "ENB", "PG", "PG1"]

# name, model, drain, gate, source, bulk, W, L, nf, note
FETS = [
 # beta multiplier
 ("M1", "nfet_01v8_lvt", "na", "ngate", "VSS", "VSS", 40, 2, 2, "unit, IC near 1.3 at 20 uA"),
 ("M2A", "nfet_01v8_lvt", "nb", "ngate", "RREF", "VSS", 40, 2, 2, "M2 unit 1 of K = 4"),
 ("M2B", "nfet_01v8_lvt", "nb", "ngate", "RREF", "VSS", 40, 2, 2, "M2 unit 2 of 4"),
 ("M2C", "nfet_01v8_lvt", "nb", "ngate", "RREF", "VSS", 40, 2, 2, "M2 unit 3 of 4"),
 ("M2D", "nfet_01v8_lvt", "nb", "ngate", "RREF", "VSS", 40, 2, 2, "M2 unit 4 of 4, K set for gm R = 1"),
 ("MC1", "nfet_01v8_lvt", "ngate", "ncasc", "na", "VSS", 80, 2, 4, "cascode, wide for low VGS, L = 2 for supply rejection"),
 ("MC2", "nfet_01v8_lvt", "PG", "ncasc", "nb", "VSS", 80, 2, 4, "cascode, same as MC1"),
 ("MP1", "pfet_01v8_lvt", "pa", "PG1", "VDD", "VDD", 160, 2, 8, "mirror, VDSAT near 0.1 V, L = 2 for supply rejection"),
 ("MP2", "pfet_01v8_lvt", "pb", "PG", "VDD", "VDD", 160, 2, 8, "mirror diode side, same as MP1"),
 ("MPC1", "pfet_01v8_lvt", "ngate", "pcasc", "pa", "VDD", 320, 4, 16, "cascode, weak inversion, long: its VDS follows VDD"),
 ("MPC2", "pfet_01v8_lvt", "PG", "pcasc", "pb", "VDD", 320, 4, 16, "cascode, same as MPC1"),
 # cascode bias
 ("MP3", "pfet_01v8_lvt", "pn", "PG1", "VDD", "VDD", 40, 2, 2, "quarter of MP1, 5 uA"),
 ("MPC3", "pfet_01v8_lvt", "ncasc", "pcasc", "pn", "VDD", 80, 4, 4, "quarter of MPC1"),
 ("MBN", "nfet_01v8_lvt", "ncasc", "ncasc", "VSS", "VSS", 2, 4, 1, "narrow diode: VGS of MC1 plus 0.2 V"),
 ("MN3", "nfet_01v8_lvt", "nm", "ngate", "VSS", "VSS", 10, 2, 1, "quarter of M1, 5 uA"),
 ("MNC3", "nfet_01v8_lvt", "pcasc", "ncasc", "nm", "VSS", 20, 2, 1, "quarter of MC1"),
 ("MBP", "pfet_01v8_lvt", "pcasc", "pcasc", "VDD", "VDD", 1.6, 1, 1, "narrow diode: VSG of MPC1 plus 0.2 V"),
 # feeds
 ("MFP", "pfet_01v8_lvt", "pf", "PG1", "VDD", "VDD", 160, 2, 8, "P feed, copy of MP1"),
 ("MFPC", "pfet_01v8_lvt", "PFEED", "pcasc", "pf", "VDD", 320, 4, 16, "P feed cascode, copy of MPC1"),
 ("MFN", "nfet_01v8_lvt", "nf", "ngate", "VSS", "VSS", 40, 2, 2, "N feed, copy of M1"),
 ("MFNC", "nfet_01v8_lvt", "NFEED", "ncasc", "nf", "VSS", 80, 2, 4, "N feed cascode, copy of MC1"),
 # enable
 ("MEP1", "pfet_01v8", "PG", "EN", "VDD", "VDD", 1, 0.15, 1, "off pull-up"),
 ("MEP2", "pfet_01v8", "pcasc", "EN", "VDD", "VDD", 1, 0.15, 1, "off pull-up"),
 ("MEN1", "nfet_01v8", "ngate", "ENB", "VSS", "VSS", 1, 0.15, 1, "off pull-down"),
 ("MEN2", "nfet_01v8", "ncasc", "ENB", "VSS", "VSS", 1, 0.15, 1, "off pull-down"),
 ("MIP", "pfet_01v8", "ENB", "EN", "VDD", "VDD", 2, 0.15, 1, "inverter, drives mirror_n switches"),
 ("MIN", "nfet_01v8", "ENB", "EN", "VSS", "VSS", 1, 0.15, 1, "inverter"),
 # start-up
 ("MSU", "pfet_01v8", "kick", "ENB", "VDD", "VDD", 0.5, 10, 1, "weak pull-up, about 1 uA"),
 ("MSS", "nfet_01v8_lvt", "kick", "ngate", "VSS", "VSS", 10, 1, 1, "sense: sinks MSU once ngate is up"),
 ("MSR", "nfet_01v8", "kick", "ENB", "VSS", "VSS", 0.42, 0.15, 1, "holds kick low while disabled"),
 ("MSK1", "nfet_01v8", "PG", "kick", "VSS", "VSS", 1, 1, 1, "pulls pgate down until the core runs"),
 ("MSK2", "nfet_01v8", "pcasc", "kick", "VSS", "VSS", 1, 1, 1, "pulls pcasc down, its bias needs ncasc"),
]

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
for index, port in enumerate(PORTS):
    x, y = -400, index * 40
    lines.append(f"C {{devices/iopin.sym}} {x} {y} 0 0 {{name=p{index + 1} lab={port}}}")

def label(x, y, net, rot=0, flip=0):
    label.count += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{label.count} sig_type=std_logic lab={net}}}")
label.count = 0

columns = 6
for index, (name, model, d, g, s, b, w, l, nf, note) in enumerate(FETS):
    x = (index % columns) * 400
    y = (index // columns) * 250
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={nf}\nmult=1\n{FET_EXTRA}\nmodel={model}\nspiceprefix=X\n}}")
    top, bottom = (d, s) if model.startswith("nfet") else (s, d)
    label(x + 20, y - 30, top, 0, 1)
    label(x + 20, y + 30, bottom, 0, 1)
    label(x - 20, y, g, 0, 0)
    label(x + 20, y, b, 0, 1)
    lines.append(f"T {{{note}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")

# decoupling on pgate and its bottom-plate estimate
x, y = 0, (len(FETS) // columns + 1) * 250
lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}}")
label(x, y - 30, "PG", 0, 1)
label(x, y + 30, "VDD", 0, 1)
lines.append(f"T {{4.1 pF: dominant pole below the RREF pad zero}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
x += 400
lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=C2 m=1 value=80f}}")
label(x, y - 30, "VDD", 0, 1)
label(x, y + 30, "VSS", 0, 1)
lines.append(f"T {{bottom-plate estimate of C1, m3 over substrate}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")

open(sys.argv[1] + "/bias_core.sch", "w").write("\n".join(lines) + "\n")

import sys
HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
AREA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
        'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0')

class Sch:
    def __init__(self):
        self.lines = []
        self.nlab = 0
        self.npin = 0
    def pin(self, name, x, y, kind="iopin"):
        self.npin += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.npin} lab={name}}}")
    def lab(self, net, x, y, flip=0):
        self.nlab += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} sig_type=std_logic lab={net}}}")
    def text(self, s, x, y):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")
    def fet(self, name, model, x, y, d, g, s, b, w, l, nf=1, mult=1, note=None):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={nf}\nmult={mult}\n{AREA}\nmodel={model}\nspiceprefix=X\n}}")
        if model.startswith("nfet"):
            dy, sy = -30, 30
        else:
            dy, sy = 30, -30
        self.lab(d, x + 20, y + dy, 1)
        self.lab(s, x + 20, y + sy, 1)
        self.lab(g, x - 20, y, 0)
        self.lab(b, x + 20, y, 1)
        if note:
            self.text(note, x + 90, y - 20)
    def res(self, name, model, x, y, p, m, b, l, note=None):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={l}\nmodel={model}\nspiceprefix=X\nmult=1}}")
        self.lab(p, x, y - 30, 1)
        self.lab(m, x, y + 30, 1)
        self.lab(b, x - 20, y, 0)
        if note:
            self.text(note, x + 60, y - 20)
    def write(self, path):
        open(path, "w").write(HEAD + "\n".join(self.lines) + "\n")

folder = sys.argv[1]

# test_mux
s = Sch()
ports = (["VDD", "VSS"] + [f"SNK{k}" for k in range(4)] + [f"SRC{k}" for k in range(4)]
         + [f"ISNK{k}" for k in range(4)] + [f"ISRC{k}" for k in range(4)]
         + ["SENSE_SNK", "SENSE_SRC", "TEST_PAD"]
         + [f"LANE{k}" for k in range(8)] + [f"PADG{k}" for k in range(8)] + [f"SENSEG{k}" for k in range(8)]
         + ["SNSPAD_SNK", "SNSPAD_SRC"])
for i, p in enumerate(ports):
    s.pin(p, -400, -1000 + 30 * i)

def inverter(s, x, y, ctl, name):
    s.fet(f"MPI{name}", "pfet_01v8", x, y, f"{ctl.lower()}_b", ctl, "VDD", "VDD", 0.84, 0.15, note="local inverter, minimum")
    s.fet(f"MNI{name}", "nfet_01v8", x, y + 100, f"{ctl.lower()}_b", ctl, "VSS", "VSS", 0.42, 0.15, note="local inverter, minimum")

def gate(s, x, y, a, b, ctl, name, n, p, note_n, note_p):
    nm, nw, nl, nnf = n
    pm, pw, pl, pnf = p
    s.fet(f"MN{name}", nm, x, y, a, ctl, b, "VSS", nw, nl, nnf, note=note_n)
    s.fet(f"MP{name}", pm, x, y + 100, a, f"{ctl.lower()}_b", b, "VDD", pw, pl, pnf, note=note_p)
    inverter(s, x + 400, y, ctl, name)

snk_lane = (("nfet_01v8_lvt", 8, 0.15, 2), ("pfet_01v8_lvt", 4, 0.5, 2))
snk_small = (("nfet_01v8_lvt", 1, 0.15, 1), ("pfet_01v8_lvt", 2, 0.5, 1))
src_lane = (("nfet_01v8_lvt", 12, 0.15, 2), ("pfet_01v8", 2, 0.15, 1))
src_small = (("nfet_01v8_lvt", 2, 0.15, 1), ("pfet_01v8", 0.42, 0.15, 1))
notes = {
    "snk_lane": ("small because its channel charge follows the VDD ripple, 2.5 kOhm with the pmos at ss", "L = 0.5 keeps lvt leakage near 60 nA at ff 100 C, drain on the output side"),
    "snk_small": ("small, output node under 25 fF", "L = 0.5 cuts lvt leakage at ff 100 C"),
    "src_lane": ("does the work near 0.55 V, 0.15 kOhm at ss, drain on the output side", "regular pfet for low leakage"),
    "src_small": ("small, output node under 25 fF", "minimum regular pfet"),
}
for k in range(8):
    x = 200 + 1600 * k
    if k < 4:
        out, pin, sense, lane, small, kind = f"SNK{k}", f"ISNK{k}", "SENSE_SNK", snk_lane, snk_small, "snk"
    else:
        out, pin, sense, lane, small, kind = f"SRC{k-4}", f"ISRC{k-4}", "SENSE_SRC", src_lane, src_small, "src"
    gate(s, x, 0, out, pin, f"LANE{k}", f"L{k}", *lane, *notes[f"{kind}_lane"])
    gate(s, x, 400, out, "TEST_PAD", f"PADG{k}", f"P{k}", *small, *notes[f"{kind}_small"])
    gate(s, x, 800, out, sense, f"SENSEG{k}", f"S{k}", *small, *notes[f"{kind}_small"])
gate(s, 200, 1400, "SENSE_SNK", "TEST_PAD", "SNSPAD_SNK", "KSNK", *snk_small, *notes["snk_small"])
gate(s, 1800, 1400, "SENSE_SRC", "TEST_PAD", "SNSPAD_SRC", "KSRC", *src_small, *notes["src_small"])
s.write(f"{folder}/test_mux.sch")

# sense_res
s = Sch()
for i, p in enumerate(["VDD", "VSS", "SENSE_SNK", "SENSE_SRC"]):
    s.pin(p, -300, -200 + 30 * i)
s.res("RSNK", "res_high_po_0p69", 0, 0, "VDD", "SENSE_SNK", "VDD", 52, note="25 kOhm at typical, body on VDD so the node rides with the supply")
s.res("RSRC", "res_high_po_0p69", 0, 200, "SENSE_SRC", "VSS", "VSS", 52, note="25 kOhm at typical, 0.5 V at 20 uA")
s.write(f"{folder}/sense_res.sch")

# comparators
def comparator(kind):
    s = Sch()
    for i, p in enumerate(["VDD", "VSS", "INP", "INM", "TAIL", "OUT"]):
        s.pin(p, -300, -200 + 30 * i)
    if kind == "n":
        s.fet("M1", "nfet_01v8", 0, 200, "diode", "INP", "TAIL", "VSS", 4, 1, note="regular nfet keeps TAIL low at ff, 4 um2 for offset")
        s.fet("M2", "nfet_01v8", 400, 200, "first", "INM", "TAIL", "VSS", 4, 1, note="matched to M1")
        s.fet("M3", "pfet_01v8_lvt", 0, 0, "diode", "diode", "VDD", "VDD", 2, 4, note="lvt load, long for low gm against the pair")
        s.fet("M4", "pfet_01v8_lvt", 400, 0, "first", "diode", "VDD", "VDD", 2, 4, note="matched to M3")
        s.fet("M5", "pfet_01v8_lvt", 800, 0, "second", "first", "VDD", "VDD", 2, 4, note="copy of the load, so the trip point sits at the balance point")
        s.fet("M6", "nfet_01v8", 800, 200, "second", "VDD", "stack", "VSS", 0.42, 8, note="weak pull-down near 1 uA, two in series because the L = 20 bin fails at ss")
        s.fet("M7", "nfet_01v8", 800, 300, "stack", "VDD", "VSS", "VSS", 0.42, 8, note="second half of the pull-down")
    else:
        s.fet("M1", "pfet_01v8_lvt", 0, 0, "diode", "INP", "TAIL", "TAIL", 16, 2, note="lvt in its own n-well on TAIL for headroom at ss, 32 um2 for offset")
        s.fet("M2", "pfet_01v8_lvt", 400, 0, "first", "INM", "TAIL", "TAIL", 16, 2, note="matched to M1")
        s.fet("M3", "nfet_01v8_lvt", 0, 200, "diode", "diode", "VSS", "VSS", 4, 4, note="lvt load keeps the pair out of triode at ff")
        s.fet("M4", "nfet_01v8_lvt", 400, 200, "first", "diode", "VSS", "VSS", 4, 4, note="matched to M3")
        s.fet("M5", "nfet_01v8_lvt", 800, 200, "second", "first", "VSS", "VSS", 4, 4, note="copy of the load, so the trip point sits at the balance point")
        s.fet("M6", "pfet_01v8_lvt", 800, 0, "second", "VSS", "stack", "VDD", 0.42, 8, note="weak pull-up near 1 uA")
        s.fet("M7", "pfet_01v8_lvt", 800, -100, "stack", "VSS", "VDD", "VDD", 0.42, 8, note="second half of the pull-up")
    s.fet("M8", "pfet_01v8", 1200, 0, "OUT", "second", "VDD", "VDD", 0.84, 0.15, note="output inverter, full CMOS levels")
    s.fet("M9", "nfet_01v8", 1200, 200, "OUT", "second", "VSS", "VSS", 0.42, 0.15, note="output inverter, minimum")
    s.write(f"{folder}/comparator_{kind}.sch")

comparator("n")
comparator("p")

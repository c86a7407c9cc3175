import sys

from sheet import Sheet

folder = sys.argv[1]

# test_mux
s = Sheet(__file__)
ports = (["VDD", "VSS"] + [f"SNK{k}" for k in range(4)] + [f"SRC{k}" for k in range(4)]
         + [f"ISNK{k}" for k in range(4)] + [f"ISRC{k}" for k in range(4)]
         + ["SENSE_SNK", "SENSE_SRC", "TEST_PAD"]
         + [f"LANE{k}" for k in range(8)] + [f"PADG{k}" for k in range(8)] + [f"SENSEG{k}" for k in range(8)]
         + ["SNSPAD_SNK", "SNSPAD_SRC"])
for i, p in enumerate(ports):
    s.port(-400, -1000 + 30 * i, p)

def inverter(s, x, y, ctl, name):
    s.fet(x, y, f"MPI{name}", "pfet_01v8", f"{ctl.lower()}_b", ctl, "VDD", "VDD", 0.84, 0.15, note="local inverter, minimum")
    s.fet(x, y + 100, f"MNI{name}", "nfet_01v8", f"{ctl.lower()}_b", ctl, "VSS", "VSS", 0.42, 0.15, note="local inverter, minimum")

def gate(s, x, y, a, b, ctl, name, n, p, note_n, note_p):
    nm, nw, nl, nnf = n
    pm, pw, pl, pnf = p
    s.fet(x, y, f"MN{name}", nm, a, ctl, b, "VSS", nw, nl, nnf, note=note_n)
    s.fet(x, y + 100, f"MP{name}", pm, a, f"{ctl.lower()}_b", b, "VDD", pw, pl, pnf, note=note_p)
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
    s.cap(x + 1000, 0, f"CW{k}", out, "VSS", "10f", "wire-load estimate, 120 um of met2 from the stack to the lane gate at the pin")
gate(s, 200, 1400, "SENSE_SNK", "TEST_PAD", "SNSPAD_SNK", "KSNK", *snk_small, *notes["snk_small"])
gate(s, 1800, 1400, "SENSE_SRC", "TEST_PAD", "SNSPAD_SRC", "KSRC", *src_small, *notes["src_small"])
s.cap(3400, 1400, "CWSNK", "SENSE_SNK", "VSS", "20f", "wire-load estimate, sense route past four gates and two comparators")
s.cap(3800, 1400, "CWSRC", "SENSE_SRC", "VSS", "20f", "wire-load estimate, sense route past four gates and two comparators")
s.cap(4200, 1400, "CWPAD", "TEST_PAD", "VSS", "30f", "wire-load estimate, route past eight pad gates to the pad")
s.write(folder, "test_mux")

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

# sense_res
s = Sheet(__file__)
for i, p in enumerate(["VDD", "VSS", "SENSE_SNK", "SENSE_SRC"]):
    s.port(-300, -200 + 30 * i, p)
s.res(0, 0, "RSNK", "res_high_po_0p69", "VDD", "SENSE_SNK", "VDD", 52, note="25 kOhm at typical, body on VDD so the node rides with the supply")
s.res(0, 200, "RSRC", "res_high_po_0p69", "SENSE_SRC", "VSS", "VSS", 52, note="25 kOhm at typical, 0.5 V at 20 uA")
s.write(folder, "sense_res")

# comparators
def comparator(kind):
    s = Sheet(__file__)
    for i, p in enumerate(["VDD", "VSS", "INP", "INM", "TAIL", "OUT"]):
        s.port(-300, -200 + 30 * i, p)
    if kind == "n":
        s.fet(0, 200, "M1", "nfet_01v8", "diode", "INP", "TAIL", "VSS", 4, 1, note="regular nfet keeps TAIL low at ff, 4 um2 for offset")
        s.fet(400, 200, "M2", "nfet_01v8", "first", "INM", "TAIL", "VSS", 4, 1, note="matched to M1")
        s.fet(0, 0, "M3", "pfet_01v8_lvt", "diode", "diode", "VDD", "VDD", 2, 4, note="lvt load, long for low gm against the pair")
        s.fet(400, 0, "M4", "pfet_01v8_lvt", "first", "diode", "VDD", "VDD", 2, 4, note="matched to M3")
        s.fet(800, 0, "M5", "pfet_01v8_lvt", "second", "first", "VDD", "VDD", 2, 4, note="copy of the load, so the trip point sits at the balance point")
        s.fet(800, 200, "M6", "nfet_01v8", "second", "VDD", "stack", "VSS", 0.42, 8, note="weak pull-down near 1 uA, two in series because the L = 20 bin fails at ss")
        s.fet(800, 300, "M7", "nfet_01v8", "stack", "VDD", "VSS", "VSS", 0.42, 8, note="second half of the pull-down")
    else:
        s.fet(0, 0, "M1", "pfet_01v8_lvt", "diode", "INP", "TAIL", "TAIL", 16, 2, note="lvt in its own n-well on TAIL for headroom at ss, 32 um2 for offset")
        s.fet(400, 0, "M2", "pfet_01v8_lvt", "first", "INM", "TAIL", "TAIL", 16, 2, note="matched to M1")
        s.fet(0, 200, "M3", "nfet_01v8_lvt", "diode", "diode", "VSS", "VSS", 4, 4, note="lvt load keeps the pair out of triode at ff")
        s.fet(400, 200, "M4", "nfet_01v8_lvt", "first", "diode", "VSS", "VSS", 4, 4, note="matched to M3")
        s.fet(800, 200, "M5", "nfet_01v8_lvt", "second", "first", "VSS", "VSS", 4, 4, note="copy of the load, so the trip point sits at the balance point")
        s.fet(800, 0, "M6", "pfet_01v8_lvt", "second", "VSS", "stack", "VDD", 0.42, 8, note="weak pull-up near 1 uA")
        s.fet(800, -100, "M7", "pfet_01v8_lvt", "stack", "VSS", "VDD", "VDD", 0.42, 8, note="second half of the pull-up")
    s.fet(1200, 0, "M8", "pfet_01v8", "OUT", "second", "VDD", "VDD", 0.84, 0.15, note="output inverter, full CMOS levels")
    s.fet(1200, 200, "M9", "nfet_01v8", "OUT", "second", "VSS", "VSS", 0.42, 0.15, note="output inverter, minimum")
    s.write(folder, f"comparator_{kind}")

comparator("n")
comparator("p")

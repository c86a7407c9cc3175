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

# each switch turns on and off over about 200 ns, so that the output it moves meets its new
# node slowly and the current step stays off the gate lines that every other output shares
def driver(s, x, y, ctl, name):
    gate_p, gate_n = f"{ctl.lower()}_p", f"{ctl.lower()}_n"
    s.fet(x, y, f"MPA{name}", "pfet_01v8", gate_p, ctl, "VDD", "VDD", 0.42, 6, note="weak, pmos gate up in about 150 ns")
    s.fet(x, y + 100, f"MNA{name}", "nfet_01v8", gate_p, ctl, "VSS", "VSS", 0.42, 16, note="weak, pmos gate down in about 150 ns")
    s.fet(x + 300, y, f"MCP{name}", "pfet_01v8", "VDD", gate_p, "VDD", "VDD", 6, 6, note="0.3 pF on the pmos gate, full while the switch is on")
    s.fet(x + 600, y, f"MPB{name}", "pfet_01v8", gate_n, gate_p, "VDD", "VDD", 0.42, 2, note="nmos gate on within 0.27 us at ss, inside the four cycles of overlap")
    s.fet(x + 600, y + 100, f"MNB{name}", "nfet_01v8", gate_n, gate_p, "VSS", "VSS", 0.42, 16, note="weak")
    s.fet(x + 900, y + 100, f"MCN{name}", "nfet_01v8", "VSS", gate_n, "VSS", "VSS", 6, 6, note="0.3 pF on the nmos gate, full while the switch is on")

def gate(s, x, y, a, b, ctl, name, n, p, note_n, note_p):
    nm, nw, nl, nnf = n
    pm, pw, pl, pnf = p
    s.fet(x, y, f"MN{name}", nm, a, f"{ctl.lower()}_n", b, "VSS", nw, nl, nnf, note=note_n)
    s.fet(x, y + 100, f"MP{name}", pm, a, f"{ctl.lower()}_p", b, "VDD", pw, pl, pnf, note=note_p)
    driver(s, x + 400, y, ctl, name)

# the lane nmos has one finger, because at L 0.15 the kit's layout generator puts the gate
# contacts of a multi-finger device on alternate sides, which closes in the middle drain
snk_lane = (("nfet_01v8_lvt", 8, 0.15, 1), ("pfet_01v8_lvt", 4, 0.5, 2))
snk_small = (("nfet_01v8_lvt", 1, 0.15, 1), ("pfet_01v8_lvt", 2, 0.6, 1))
src_lane = (("nfet_01v8_lvt", 12, 0.15, 1), ("pfet_01v8", 2, 0.15, 1))
src_small = (("nfet_01v8_lvt", 2, 0.15, 1), ("pfet_01v8", 0.42, 0.15, 1))
notes = {
    "snk_lane": ("small because its channel charge follows the VDD ripple, 2.5 kOhm with the pmos at ss", "L = 0.5 keeps lvt leakage near 60 nA at ff 100 C, drain on the output side"),
    "snk_small": ("small, output node under 25 fF", "L = 0.6 holds lvt leakage near 26 nA at ff 100 C, two on each output"),
    "src_lane": ("does the work near 0.55 V, 0.15 kOhm at ss, drain on the output side", "regular pfet for low leakage"),
    "src_small": ("small, output node under 25 fF", "minimum regular pfet"),
}
for k in range(8):
    x = 200 + 2000 * k
    if k < 4:
        out, pin, sense, lane, small, kind = f"SNK{k}", f"ISNK{k}", "SENSE_SNK", snk_lane, snk_small, "snk"
    else:
        out, pin, sense, lane, small, kind = f"SRC{k-4}", f"ISRC{k-4}", "SENSE_SRC", src_lane, src_small, "src"
    gate(s, x, 0, out, pin, f"LANE{k}", f"L{k}", *lane, *notes[f"{kind}_lane"])
    gate(s, x, 400, out, "TEST_PAD", f"PADG{k}", f"P{k}", *small, *notes[f"{kind}_small"])
    gate(s, x, 800, out, sense, f"SENSEG{k}", f"S{k}", *small, *notes[f"{kind}_small"])
gate(s, 200, 1400, "SENSE_SNK", "TEST_PAD", "SNSPAD_SNK", "KSNK", *snk_small, *notes["snk_small"])
gate(s, 2200, 1400, "SENSE_SRC", "TEST_PAD", "SNSPAD_SRC", "KSRC", *src_small, *notes["src_small"])
s.write(folder, "test_mux")

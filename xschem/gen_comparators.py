import sys

from sheet import Sheet

folder = sys.argv[1]

# comparators
def comparator(kind):
    s = Sheet(__file__)
    for i, p in enumerate(["VDD", "VSS", "INP", "INM", "TAIL", "OUT"]):
        s.port(-300, -200 + 30 * i, p)
    if kind == "n":
        s.fet(0, 200, "M1", "nfet_01v8", "diode", "INP", "TAIL", "VSS", 4, 1, 2, note="regular nfet keeps TAIL low at ff, 4 um2 for offset, two fingers for the common centroid")
        s.fet(400, 200, "M2", "nfet_01v8", "first", "INM", "TAIL", "VSS", 4, 1, 2, note="matched to M1")
        s.fet(0, 0, "M3", "pfet_01v8_lvt", "diode", "diode", "VDD", "VDD", 2, 4, 2, note="lvt load, long for low gm against the pair, two fingers for the common centroid")
        s.fet(400, 0, "M4", "pfet_01v8_lvt", "first", "diode", "VDD", "VDD", 2, 4, 2, note="matched to M3")
        s.fet(800, 0, "M5", "pfet_01v8_lvt", "second", "first", "VDD", "VDD", 2, 4, 2, note="copy of the load, so the trip point sits at the balance point")
        s.fet(800, 200, "M6", "nfet_01v8", "second", "VDD", "stack", "VSS", 0.42, 8, note="weak pull-down near 1 uA, two in series because the L = 20 bin fails at ss")
        s.fet(800, 300, "M7", "nfet_01v8", "stack", "VDD", "VSS", "VSS", 0.42, 8, note="second half of the pull-down")
    else:
        s.fet(0, 0, "M1", "pfet_01v8_lvt", "diode", "INP", "TAIL", "TAIL", 16, 2, 2, note="lvt in its own n-well on TAIL for headroom at ss, 32 um2 for offset, two fingers for the common centroid")
        s.fet(400, 0, "M2", "pfet_01v8_lvt", "first", "INM", "TAIL", "TAIL", 16, 2, 2, note="matched to M1")
        s.fet(0, 200, "M3", "nfet_01v8_lvt", "diode", "diode", "VSS", "VSS", 4, 4, 2, note="lvt load keeps the pair out of triode at ff, two fingers for the common centroid")
        s.fet(400, 200, "M4", "nfet_01v8_lvt", "first", "diode", "VSS", "VSS", 4, 4, 2, note="matched to M3")
        s.fet(800, 200, "M5", "nfet_01v8_lvt", "second", "first", "VSS", "VSS", 4, 4, 2, note="copy of the load, so the trip point sits at the balance point")
        s.fet(800, 0, "M6", "pfet_01v8_lvt", "second", "VSS", "stack", "VDD", 0.42, 8, note="weak pull-up near 1 uA")
        s.fet(800, -100, "M7", "pfet_01v8_lvt", "stack", "VSS", "VDD", "VDD", 0.42, 8, note="second half of the pull-up")
    s.fet(1200, 0, "M8", "pfet_01v8", "OUT", "second", "VDD", "VDD", 0.84, 0.15, note="output inverter, full CMOS levels")
    s.fet(1200, 200, "M9", "nfet_01v8", "OUT", "second", "VSS", "VSS", 0.42, 0.15, note="output inverter, minimum")
    s.write(folder, f"comparator_{kind}")

comparator("n")
comparator("p")

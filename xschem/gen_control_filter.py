import sys

from sheet import Sheet

folder = sys.argv[1]

CONTROLS = ([f"LANE{k}" for k in range(8)] + [f"PADG{k}" for k in range(8)]
            + [f"SENSEG{k}" for k in range(8)] + ["SNSPAD_SNK", "SNSPAD_SRC"])

# control_filter
s = Sheet(__file__)
ports = ["VSS"] + CONTROLS + [f"{name}_SLOW" for name in CONTROLS]
for i, p in enumerate(ports):
    s.port(-400, -1000 + 30 * i, p)

# one bar a control: with the slow driver's input it makes an edge of about 1 ns, so the
# sequencer's output cells draw their charge from VDD over that time and not in 0.1 ns
for k, name in enumerate(CONTROLS):
    note = "9.9 kOhm at typical, 9 um of res_high_po_0p35" if k == 0 else None
    s.res(200 * (k % 13), 200 * (k // 13), f"R{name}", "res_high_po_0p35", name, f"{name}_SLOW", "VSS", 9, note=note)
s.write(folder, "control_filter")

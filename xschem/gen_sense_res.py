import sys

from sheet import Sheet

folder = sys.argv[1]

# sense_res
s = Sheet(__file__)
for i, p in enumerate(["VDD", "VSS", "SENSE_SNK", "SENSE_SRC"]):
    s.port(-300, -200 + 30 * i, p)
s.res(0, 0, "RSNK", "res_high_po_0p69", "VDD", "SENSE_SNK", "VDD", 52, note="25 kOhm at typical, body on VDD so the node rides with the supply")
s.res(0, 200, "RSRC", "res_high_po_0p69", "SENSE_SRC", "VSS", "VSS", 52, note="25 kOhm at typical, 0.5 V at 20 uA")
s.write(folder, "sense_res")

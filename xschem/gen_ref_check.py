# types out ref_check.sch: python3 gen_ref_check.py OUTDIR
import sys

from sheet import Sheet, spot

N, P, PL = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

PORTS = ["VDD", "VSS", "EN", "PG", "REF_OK"]

# title, then per device: column, row, name, model, drain, gate, source, bulk, W, L, nf, note
# rows run from VDD (0) down to VSS (3)
GROUPS = [
 ("reference", [
  (0, 0, "MPA", P, "nref", "pref", "VDD", "VDD", 5, 4, 5, "mirror, five 1 um fingers, the unit of the window sources, L = 4 for supply rejection"),
  (1, 0, "MPB", P, "pref", "pref", "VDD", "VDD", 5, 4, 5, "mirror diode, same as MPA"),
  (0, 2, "MRA", N, "nref", "nref", "VSS", "VSS", 10, 2, 1, "weak inversion at 0.6 uA"),
  (1, 2, "MRB", N, "pref", "nref", "rtop", "VSS", 40, 2, 4, "four units of MRA, 54 mV across RB, so the current rises with temperature as the core current does"),
 ]),
 ("start-up", [
  (2.5, -1, "MSU", P, "stack", "enb", "VDD", "VDD", 0.42, 8, 1, "weak pull-up, 0.7 uA, a third of what MSS sinks"),
  (2.5, 0, "MSV", P, "kick", "enb", "stack", "VDD", 0.42, 8, 1, "second half of the pull-up, two in series because the L = 20 bin fails at ss"),
  (2.5, 2, "MSS", N, "kick", "nref", "VSS", "VSS", 40, 2, 4, "sense, four units of MRA, sinks 2.4 uA once the reference runs"),
  (3.5, 1, "MSK", N, "pref", "kick", "VSS", "VSS", 0.42, 1, 1, "pulls pref down until nref is up"),
  (3.5, 3, "MSR", N, "kick", "enb", "VSS", "VSS", 0.42, 0.15, 1, "holds kick low while disabled"),
 ]),
 ("enable", [
  (5, 0, "MIP", P, "enb", "EN", "VDD", "VDD", 0.42, 0.5, 1, "inverter, L = 0.5 as in the output gates"),
  (5, 1, "MIN", N, "enb", "EN", "VSS", "VSS", 0.42, 0.5, 1, "inverter, as MIP"),
  (6, 0, "MEP", P, "pref", "EN", "VDD", "VDD", 0.42, 0.15, 1, "off pull-up"),
  (6, 2, "MEN", N, "nref", "enb", "VSS", "VSS", 0.42, 0.15, 1, "off pull-down"),
  (7, 0, "MUD", P, "dip", "EN", "VDD", "VDD", 0.42, 0.15, 1, "minimum size, parks dip high while disabled, so REF_OK starts on the fault side"),
  (8, 2, "MWD", N, "within", "enb", "VSS", "VSS", 0.42, 0.15, 1, "parks within while disabled"),
 ]),
 ("window", [
  (9.5, -1, "MCP", PL, "tap", "PG", "VDD", "VDD", 10, 2, 5, "five fingers of 2 um at the core's L, about 125 fF on PG, sized so that the lower threshold holds over mismatch at ff"),
  (9.5, 0, "MCS", P, "copy", "enb", "tap", "VDD", 1, 0.5, 1, "opens the copy while disabled, because MCP leaks about 1.4 nA per um at ff and 100 C; a pmos, because an nmos here limits the copy at ss"),
  (9.5, 2, "MCN", N, "copy", "copy", "VSS", "VSS", 4, 4, 1, "diode, weak inversion, long for matching with MUN and MWN"),
  (9.5, 3, "MCD", N, "copy", "enb", "VSS", "VSS", 0.42, 0.5, 1, "parks copy low while disabled, L = 0.5 for its own leakage at ff and 100 C"),
  (10.5, 0, "MUP", P, "lower", "pref", "VDD", "VDD", 8, 4, 8, "eight units of MPB, trips at 8.8 uA of core current at tt"),
  (10.5, 1, "MUK", PL, "dip", "nref", "lower", "VDD", 2, 0.5, 1, "cascode, holds the long wiring of MUP's drains still, so that dip swings within tens of ns; low threshold, because a standard one leaves MUP too little headroom at 1.62 V and 0 C"),
  (10.5, 2, "MUN", N, "dip", "copy", "VSS", "VSS", 4, 4, 1, "copy of MCN"),
  (11.5, 0, "MWP", P, "within", "pref", "VDD", "VDD", 34, 4, 34, "34 units of MPB, trips at 48 uA of core current at tt"),
  (11.5, 2, "MWN", N, "within", "copy", "VSS", "VSS", 4, 4, 1, "copy of MCN"),
 ]),
 ("hold", [
  (13, -1, "MHP", P, "clear", "pref", "VDD", "VDD", 1, 4, 1, "one unit of MPB, recharges clear slowly while the copy stays above the lower threshold"),
  (13, 0, "MHC", P, "VDD", "clear", "VDD", "VDD", 4, 4, 2, "MOS capacitor, about 0.13 pF, so that clear takes about 1.2 us to come back, several periods of the open core"),
  (13, 2, "MHN", N, "clear", "dip", "VSS", "VSS", 0.42, 0.5, 1, "pulls clear down while dip is high, many times harder than MHP pulls it up"),
  (14, 0, "MLP", P, "under", "clear", "VDD", "VDD", 0.42, 0.5, 1, "inverter, as MOP"),
  (14, 1, "MLN", N, "under", "clear", "VSS", "VSS", 0.42, 0.5, 1, "inverter, as MOP"),
 ]),
 ("output", [
  (15, 0, "MOP", P, "over", "within", "VDD", "VDD", 0.42, 0.5, 1, "inverter, L = 0.5 as in every gate here, for leakage at ff and 100 C"),
  (15, 1, "MON", N, "over", "within", "VSS", "VSS", 0.42, 0.5, 1, "inverter, as MOP"),
  (16, -1, "MNP1", P, "nor1", "under", "VDD", "VDD", 0.84, 0.5, 1, "three in series, twice minimum"),
  (16, 0, "MNP2", P, "nor2", "over", "nor1", "VDD", 0.84, 0.5, 1, "as MNP1"),
  (16, 1, "MNP3", P, "pass", "enb", "nor2", "VDD", 0.84, 0.5, 1, "as MNP1"),
  (16, 2, "MNN1", N, "pass", "under", "VSS", "VSS", 0.42, 0.5, 1, "minimum width"),
  (17, 2, "MNN2", N, "pass", "over", "VSS", "VSS", 0.42, 0.5, 1, "minimum width"),
  (18, 2, "MNN3", N, "pass", "enb", "VSS", "VSS", 0.42, 0.5, 1, "minimum width"),
  (19, 0, "MFP", P, "fail", "pass", "VDD", "VDD", 0.42, 0.5, 1, "inverter, minimum width"),
  (19, 1, "MFN", N, "fail", "pass", "VSS", "VSS", 0.42, 0.5, 1, "inverter, minimum width"),
  (20, 0, "MQP", P, "REF_OK", "fail", "VDD", "VDD", 1, 0.5, 1, "buffer, L = 0.5 because at L = 0.15 it leaks 0.14 uA at ff and 100 C"),
  (20, 1, "MQN", N, "REF_OK", "fail", "VSS", "VSS", 0.5, 0.5, 1, "buffer, balanced with MQP"),
 ]),
]

sheet = Sheet(__file__)
sheet.branches(PORTS, GROUPS)

# degeneration of the reference, body on VSS
x, y = spot(1, 3)
sheet.res(x, y, "RB", "res_high_po_0p35", "rtop", "VSS", "VSS", 80, "about 90 kOhm, sets 0.6 uA at tt")

sheet.write(sys.argv[1], "ref_check")

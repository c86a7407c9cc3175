# types out bias_core.sch, each branch a column with every pin labelled: python3 gen_bias_core.py OUTDIR
import sys

from sheet import Sheet, spot

N, NR, P, PR = "nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_lvt", "pfet_01v8"

# the pmos gate line leaves the cell twice and is joined above it, so a bench can open the
# loop there: PG carries the diode side, PG1 the gates that copy it
PORTS = ["VDD", "VSS", "EN", "RREF", "PFEED", "NFEED", "ENB", "PG", "PG1"]

# title, then per device: column, row, name, model, drain, gate, source, bulk, W, L, nf, note
# rows run from VDD (0) down to VSS (3); a column holds one branch
GROUPS = [
 ("beta multiplier", [
  (0, -1.5, "MP1A", P, "pa", "PG1", "VDD", "VDD", 40, 2, 2, "mirror unit 1 of 4, VDSAT near 0.1 V, L = 2 for supply rejection"),
  (0, -1, "MP1B", P, "pa", "PG1", "VDD", "VDD", 40, 2, 2, "mirror unit 2 of 4"),
  (0, -0.5, "MP1C", P, "pa", "PG1", "VDD", "VDD", 40, 2, 2, "mirror unit 3 of 4"),
  (0, 0, "MP1D", P, "pa", "PG1", "VDD", "VDD", 40, 2, 2, "mirror unit 4 of 4, one row with MP2, MP3 and MFP"),
  (0, 1, "MPC1", P, "ngate", "pcasc", "pa", "VDD", 320, 4, 16, "cascode, weak inversion, long: its VDS follows VDD"),
  (0, 2, "MC1", N, "ngate", "ncasc", "na", "VSS", 80, 2, 4, "cascode, wide for low VGS, L = 2 for supply rejection"),
  (0, 3, "M1", N, "na", "ngate", "VSS", "VSS", 40, 2, 2, "unit, IC near 1.3 at 20 uA"),
  (1, -1.5, "MP2A", P, "pb", "PG", "VDD", "VDD", 40, 2, 2, "mirror diode side, unit 1 of 4, same as MP1"),
  (1, -1, "MP2B", P, "pb", "PG", "VDD", "VDD", 40, 2, 2, "diode side unit 2 of 4"),
  (1, -0.5, "MP2C", P, "pb", "PG", "VDD", "VDD", 40, 2, 2, "diode side unit 3 of 4"),
  (1, 0, "MP2D", P, "pb", "PG", "VDD", "VDD", 40, 2, 2, "diode side unit 4 of 4"),
  (1, 1, "MPC2", P, "PG", "pcasc", "pb", "VDD", 320, 4, 16, "cascode, same as MPC1"),
  (1, 2, "MC2", N, "PG", "ncasc", "nb", "VSS", 80, 2, 4, "cascode, same as MC1"),
  (1, 3, "M2A", N, "nb", "ngate", "RREF", "VSS", 40, 2, 2, "M2 unit 1 of K = 4"),
  (1.5, 3, "M2B", N, "nb", "ngate", "RREF", "VSS", 40, 2, 2, "M2 unit 2 of 4"),
  (2, 3, "M2C", N, "nb", "ngate", "RREF", "VSS", 40, 2, 2, "M2 unit 3 of 4"),
  (2.5, 3, "M2D", N, "nb", "ngate", "RREF", "VSS", 40, 2, 2, "M2 unit 4 of 4, K set for gm R = 1"),
 ]),
 ("cascode bias", [
  (3.5, 0, "MP3", P, "pn", "PG1", "VDD", "VDD", 40, 2, 2, "quarter of MP1, 5 uA"),
  (3.5, 1, "MPC3", P, "ncasc", "pcasc", "pn", "VDD", 80, 4, 4, "quarter of MPC1"),
  (3.5, 3, "MBN", N, "ncasc", "ncasc", "VSS", "VSS", 2, 4, 1, "narrow diode: VGS of MC1 plus 0.2 V"),
  (4.5, 0, "MBP", P, "pcasc", "pcasc", "VDD", "VDD", 1.6, 1, 1, "narrow diode: VSG of MPC1 plus 0.2 V"),
  (4.5, 2, "MNC3", N, "pcasc", "ncasc", "nm", "VSS", 20, 2, 1, "quarter of MC1"),
  (4.5, 3, "MN3", N, "nm", "ngate", "VSS", "VSS", 10, 2, 1, "quarter of M1, 5 uA"),
 ]),
 ("feeds", [
  (5.75, -1.5, "MFP1", P, "pf", "PG1", "VDD", "VDD", 40, 2, 2, "P feed unit 1 of 4, copy of MP1"),
  (5.75, -1, "MFP2", P, "pf", "PG1", "VDD", "VDD", 40, 2, 2, "P feed unit 2 of 4"),
  (5.75, -0.5, "MFP3", P, "pf", "PG1", "VDD", "VDD", 40, 2, 2, "P feed unit 3 of 4"),
  (5.75, 0, "MFP4", P, "pf", "PG1", "VDD", "VDD", 40, 2, 2, "P feed unit 4 of 4"),
  (5.75, 1, "MFPC", P, "PFEED", "pcasc", "pf", "VDD", 320, 4, 16, "P feed cascode, copy of MPC1"),
  (6.75, 2, "MFNC", N, "NFEED", "ncasc", "nf", "VSS", 80, 2, 4, "N feed cascode, copy of MC1"),
  (6.75, 3, "MFNA", N, "nf", "ngate", "VSS", "VSS", 20, 2, 1, "N feed half, copy of one finger of M1"),
  (7.25, 3, "MFNB", N, "nf", "ngate", "VSS", "VSS", 20, 2, 1, "other half, on the far side of M1"),
 ]),
 ("enable", [
  (0, 5, "MEP1", PR, "PG", "EN", "VDD", "VDD", 1, 0.15, 1, "off pull-up"),
  (1, 5, "MEP2", PR, "pcasc", "EN", "VDD", "VDD", 1, 0.15, 1, "off pull-up"),
  (0, 7, "MEN1", NR, "ngate", "ENB", "VSS", "VSS", 1, 0.15, 1, "off pull-down"),
  (1, 7, "MEN2", NR, "ncasc", "ENB", "VSS", "VSS", 1, 0.15, 1, "off pull-down"),
  (2, 5, "MIP", PR, "ENB", "EN", "VDD", "VDD", 2, 0.15, 1, "inverter, drives mirror_n switches"),
  (2, 6, "MIN", NR, "ENB", "EN", "VSS", "VSS", 1, 0.15, 1, "inverter"),
 ]),
 ("start-up", [
  (3.5, 5, "MSU", PR, "kick", "ENB", "VDD", "VDD", 0.5, 10, 1, "weak pull-up, about 1 uA"),
  (3.5, 6, "MSS", N, "kick", "ngate", "VSS", "VSS", 10, 1, 1, "sense: sinks MSU once ngate is up"),
  (3.5, 7, "MSR", NR, "kick", "ENB", "VSS", "VSS", 0.42, 0.15, 1, "holds kick low while disabled"),
  (4.5, 6, "MSK1", NR, "PG", "kick", "VSS", "VSS", 1, 1, 1, "pulls pgate down until the core runs"),
  (5.5, 6, "MSK2", NR, "pcasc", "kick", "VSS", "VSS", 1, 1, 1, "pulls pcasc down, its bias needs ncasc"),
 ]),
]

sheet = Sheet(__file__)
sheet.branches(PORTS, GROUPS)

# decoupling on the pmos gate line, its bottom plate on vdd
x, y = spot(2, 0)
sheet.mim(x, y, "C1", "PG", "VDD", 22.5, 22.5, 4, "4.1 pF in four cells: dominant pole below the RREF pad zero")

sheet.write(sys.argv[1], "bias_core")

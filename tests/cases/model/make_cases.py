# types out the fit cases on known curves: python3 make_cases.py OUTDIR
import math
import sys
from pathlib import Path

folder = Path(sys.argv[1])
TEMPERATURES = [0, 27, 50, 75, 100]
SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]


def core_points(current, supply_coef, temp_coef, temp_coef2, cross):
    for celsius in TEMPERATURES:
        for supply in SUPPLIES:
            dv, dt = supply - 1.8, celsius - 27
            value = current * (1 + supply_coef * dv + temp_coef * dt + temp_coef2 * dt * dt + cross * dv * dt)
            yield "core_point = %g %g %.10g" % (celsius, supply, value)


def write(name, lines):
    (folder / name).write_text("\n".join(lines) + "\n")


head = ["* written by make_cases.py", "* stage: core"]
known = list(core_points(20e-6, 0.004, 0.0025, 1.5e-6, -3e-5))
write("core_known.txt", head[:1] + ["* a known curve gives back its parameters"] + head[1:] + [
    "* expect: I_CORE = 2e-05",
    "* expect: SUPPLY_COEF = 0.004",
    "* expect: TEMP_COEF = 0.0025",
    "* expect: TEMP_COEF2 = 1.5e-06",
    "* expect: SUPPLY_TEMP_COEF = -3e-05",
    "* expect: residual_pct = 0",
    "== core", "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000"] + known)

falling = list(core_points(15e-6, -0.01, -0.001, 2e-6, 1e-4))
write("core_falling.txt", head[:1] + ["* slopes of the other sign and a lower current"] + head[1:] + [
    "* expect: I_CORE = 1.5e-05",
    "* expect: SUPPLY_COEF = -0.01",
    "* expect: TEMP_COEF = -0.001",
    "* expect: TEMP_COEF2 = 2e-06",
    "* expect: SUPPLY_TEMP_COEF = 1e-04",
    "== core"] + falling)

write("core_missing.txt", head[:1] + ["* one point of the grid lost"] + head[1:] + ["* expect: error", "== core"] + known[:12] + known[13:])
write("core_short_line.txt", head[:1] + ["* a point without its current"] + head[1:] + ["* expect: error", "== core"]
      + known[:5] + [known[5].rsplit(" ", 1)[0]] + known[6:])
write("core_garbled.txt", head[:1] + ["* an unreadable current"] + head[1:] + ["* expect: error", "== core"]
      + known[:7] + [known[7][:-3] + "S-0"] + known[8:])
write("core_dead.txt", head[:1] + ["* the core stuck without current at one point"] + head[1:] + ["* expect: error", "== core"]
      + known[:20] + ["core_point = 100 1.62 2.1e-12"] + known[21:])
write("core_empty.txt", head[:1] + ["* nothing printed"] + head[1:] + ["* expect: error", "== core", "Error: no such vector icore"])

sense = []
for celsius in TEMPERATURES:
    dt = celsius - 27
    sense.append("sense_point = %g %.10g %.10g" % (celsius, 25e3 * (1 + 5e-4 * dt + 1.2e-6 * dt * dt), 24e3 * (1 - 3e-4 * dt)))
head = ["* written by make_cases.py", "* stage: sense"]
write("sense_known.txt", head[:1] + ["* two resistors with different values and slopes"] + head[1:] + [
    "* expect: R_SENSE_SRC = 25000",
    "* expect: R_SENSE_SRC_TC = 5e-4",
    "* expect: R_SENSE_SRC_TC2 = 1.2e-6",
    "* expect: R_SENSE_SNK = 24000",
    "* expect: R_SENSE_SNK_TC = -3e-4",
    "== sense"] + sense)
write("sense_two_points.txt", head[:1] + ["* too few temperatures for the curvature"] + head[1:] + ["* expect: error", "== sense"] + sense[:2])
write("sense_garbled.txt", head[:1] + ["* an unreadable resistance"] + head[1:] + ["* expect: error", "== sense"]
      + sense[:3] + ["sense_point = 75 2.6e4 nan"] + sense[4:])

# below the supply range: each polarity on its own exponential, sinks leaving 1 % at exactly 1.40 V
SNK_SLOPE, SRC_SLOPE = 0.06, 1.1
SNK_COEF = 0.01 / math.expm1((1.62 - 1.40) / SNK_SLOPE)
SRC_COEF = 0.009
OUTPUT_SCALE = [1.0, 1.002, 0.999, 1.001, 1.003, 0.998, 1.0, 0.997]


def supply_points(snk_coef, snk_slope, src_coef, src_slope, lowest):
    step = 0
    while 1.62 - 0.01 * step > lowest - 1e-9:
        supply = 1.62 - 0.01 * step
        snk = 1 - snk_coef * math.expm1((1.62 - supply) / snk_slope)
        src = 1 - src_coef * math.expm1((1.62 - supply) / src_slope)
        currents = [20e-6 * scale * (snk if k < 4 else src) for k, scale in enumerate(OUTPUT_SCALE)]
        yield "supply_point = %.10g %s" % (supply, " ".join("%.17g" % i for i in currents))
        step += 1


head = ["* written by make_cases.py", "* stage: low_supply"]
known = list(supply_points(SNK_COEF, SNK_SLOPE, SRC_COEF, SRC_SLOPE, 1.33))
write("low_supply_known.txt", head[:1] + ["* sinks leave 1 % first, at a swept supply, outputs of different size"] + head[1:] + [
    "* expect: VDD_DROP = 1.4",
    "* expect: SNK_DROP_COEF = %.10g" % SNK_COEF,
    "* expect: SNK_DROP_SLOPE = %g" % SNK_SLOPE,
    "* expect: SRC_DROP_COEF = %g" % SRC_COEF,
    "* expect: SRC_DROP_SLOPE = %g" % SRC_SLOPE,
    "* expect: residual_pct = 0",
    "== outputs"] + known)

# sources leave first, halfway between two swept supplies, on a loss that is nearly straight there
write("low_supply_sources_first.txt", head[:1] + ["* sources leave 1 % first, between two swept supplies"] + head[1:] + [
    "* expect: VDD_DROP = 1.505",
    "== outputs"] + list(supply_points(1e-4, 0.05, 0.01 / math.expm1(0.115 / 50), 50, 1.45)))

write("low_supply_never.txt", head[:1] + ["* no output leaves 1 % before the sweep ends"] + head[1:]
      + ["* expect: error", "== outputs"] + known[:20])
write("low_supply_too_few.txt", head[:1] + ["* too few swept supplies above the dropout to fit a shape"] + head[1:]
      + ["* expect: error", "== outputs"] + list(supply_points(0.005, 0.02, 0.0, 1.0, 1.55)))
write("low_supply_late_start.txt", head[:1] + ["* the sweep misses 1.62 V"] + head[1:]
      + ["* expect: error", "== outputs"] + known[2:])
write("low_supply_short_line.txt", head[:1] + ["* a point without its last output"] + head[1:]
      + ["* expect: error", "== outputs"] + known[:9] + [known[9].rsplit(" ", 1)[0]] + known[10:])
write("low_supply_dead.txt", head[:1] + ["* an output without current"] + head[1:]
      + ["* expect: error", "== outputs"] + known[:5] + [known[5].rsplit(" ", 1)[0] + " 0"] + known[6:])

# against R_REF: a power law over the specified range, open and shorted as ratios to nominal
EXPONENT = 1.25
RATIOS = {1e9: (0.19, 0.2), 1.0: (13.8, 13.6)}


def reference_points(ohms, ratios=RATIOS):
    for ohm in ohms:
        snk, src = ratios.get(ohm, ((2910 / ohm) ** EXPONENT,) * 2)
        currents = [20e-6 * scale * (snk if k < 4 else src) for k, scale in enumerate(OUTPUT_SCALE)]
        yield "rref_point = %g %s" % (ohm, " ".join("%.17g" % i for i in currents))


head = ["* written by make_cases.py", "* stage: reference"]
swept = [2910, 2760, 2835, 2985, 3060, 1, 1e9]
write("reference_known.txt", head[:1] + ["* outputs of different size, open and shorted that differ by polarity"] + head[1:] + [
    "* expect: R_REF_NOM = 2910",
    "* expect: RREF_EXP = %g" % EXPONENT,
    "* expect: RREF_OPEN_SNK = 0.19",
    "* expect: RREF_OPEN_SRC = 0.2",
    "* expect: RREF_SHORT_SNK = 13.8",
    "* expect: RREF_SHORT_SRC = 13.6",
    "* expect: residual_pct = 0",
    "== outputs"] + list(reference_points(swept)))
write("reference_no_open.txt", head[:1] + ["* the open point missing"] + head[1:]
      + ["* expect: error", "== outputs"] + list(reference_points(swept[:-1])))
write("reference_one_end.txt", head[:1] + ["* the sweep stops short of the top of the range"] + head[1:]
      + ["* expect: error", "== outputs"] + list(reference_points([2910, 2760, 2835, 2985, 1, 1e9])))
write("reference_open_high.txt", head[:1] + ["* the outputs rise with R_REF open"] + head[1:]
      + ["* expect: error", "== outputs"] + list(reference_points(swept, {1e9: (1.2, 1.2), 1.0: (13.8, 13.6)})))

# the model's parameters as the bench writes them, in the model's order, each value its own
NAMES = ["I_CORE", "GAIN0", "GAIN1", "GAIN2", "GAIN3", "GAIN4", "GAIN5", "GAIN6", "GAIN7",
         "R_REF_NOM", "SUPPLY_COEF", "TEMP_COEF", "TEMP_COEF2", "SUPPLY_TEMP_COEF",
         "VDD_DROP", "SNK_DROP_COEF", "SNK_DROP_SLOPE", "SRC_DROP_COEF", "SRC_DROP_SLOPE",
         "RREF_EXP", "RREF_OPEN_SNK", "RREF_OPEN_SRC", "RREF_SHORT_SNK", "RREF_SHORT_SRC", "T_START",
         "R_SENSE_SRC", "R_SENSE_SRC_TC", "R_SENSE_SRC_TC2", "R_SENSE_SNK", "R_SENSE_SNK_TC", "R_SENSE_SNK_TC2",
         "I_REF_LOW", "I_REF_HIGH", "REF_OK_RISE_TAU", "T_REF_OK_UNDER", "T_REF_OK_OVER", "T_REF_OK_RETURN"]
VALUES = [(-1) ** k * 1.1 ** k * 10.0 ** (k % 7 - 3) for k in range(len(NAMES))]


def params(values, names=NAMES):
    return ["# written by model/extract.py, the model bench, at tt (1.8 V, 27 C)"] + [
        "%s = %.10g" % pair for pair in zip(names, values)]


head = ["* written by make_cases.py", "* stage: params"]
recorded = params(VALUES)
write("params_known.txt", head[:1] + ["* every parameter back in the model's order"] + head[1:] + [
    "* expect: values = " + " ".join("%.10g" % v for v in VALUES), "== params"] + recorded)
write("params_missing.txt", head[:1] + ["* one parameter left out"] + head[1:]
      + ["* expect: error", "== params"] + recorded[:20] + recorded[21:])
write("params_repeated.txt", head[:1] + ["* one parameter twice"] + head[1:]
      + ["* expect: error", "== params"] + recorded + [recorded[5]])
write("params_extra.txt", head[:1] + ["* a name that the model does not have"] + head[1:]
      + ["* expect: error", "== params"] + recorded + ["T_START_SUPPLY = 0"])
write("params_garbled.txt", head[:1] + ["* an unreadable value"] + head[1:]
      + ["* expect: error", "== params"] + recorded[:9] + [recorded[9].split(" = ")[0] + " = 2.9l3"] + recorded[10:])

head = ["* written by make_cases.py", "* stage: defaults"]


def changed(factors):
    return params([v * factors.get(name, 1.0) for name, v in zip(NAMES, VALUES)])


write("defaults_equal.txt", head[:1] + ["* a fit within a part in 1e9 of the recorded one"] + head[1:] + [
    "* expect: differences = 0", "* expect: first = -1", "== fitted"] + changed({"I_REF_HIGH": 1 + 1e-9})
    + ["== recorded"] + recorded)
write("defaults_one_higher.txt", head[:1] + ["* one delay fitted a part in 1e5 above its default"] + head[1:] + [
    "* expect: differences = 1", "* expect: first = %d" % NAMES.index("REF_OK_RISE_TAU"), "== fitted"]
    + changed({"REF_OK_RISE_TAU": 1 + 1e-5}) + ["== recorded"] + recorded)
write("defaults_one_lower.txt", head[:1] + ["* the same, the default the higher one"] + head[1:] + [
    "* expect: differences = 1", "* expect: first = %d" % NAMES.index("REF_OK_RISE_TAU"), "== fitted"]
    + recorded + ["== recorded"] + changed({"REF_OK_RISE_TAU": 1 + 1e-5}))
swapped = list(VALUES)
under, over = NAMES.index("T_REF_OK_UNDER"), NAMES.index("T_REF_OK_OVER")
swapped[under], swapped[over] = swapped[over], swapped[under]
write("defaults_swapped.txt", head[:1] + ["* the two fall delays exchanged"] + head[1:] + [
    "* expect: differences = 2", "* expect: first = %d" % under, "== fitted"] + params(swapped)
    + ["== recorded"] + recorded)
write("defaults_doubled.txt", head[:1] + ["* every parameter twice its default"] + head[1:] + [
    "* expect: differences = %d" % len(NAMES), "* expect: first = 0", "== fitted"]
    + params([2 * v for v in VALUES]) + ["== recorded"] + recorded)
write("defaults_missing.txt", head[:1] + ["* the recorded fit without one parameter"] + head[1:]
      + ["* expect: error", "== fitted"] + recorded + ["== recorded"] + recorded[:30] + recorded[31:])

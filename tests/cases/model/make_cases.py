# types out the fit cases on known curves: python3 make_cases.py OUTDIR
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

#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
FIGURE = re.compile(r"^(\w+) = (.*)$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
VDD_NOM = 1.8
TEMP_NOM = 27.0
OUTPUTS = 8
SINKS = 4

# supply range, and the loss that marks the dropout supply below it
VDD_MIN = 1.62
DROPOUT = 0.01
LEAST_POINTS_ABOVE_DROPOUT = 3

# R_REF on the board: nominal, specified range, open and shorted, in Ohm
R_REF_NOM = 2910.0
R_REF_RANGE = (2760.0, 3060.0)
R_REF_OPEN = 1e9
R_REF_SHORT = 1.0

# the core must have started: a beta multiplier also has a state with no current
LEAST_CORE_CURRENT = 1e-6

# the model's fitted parameters, in the order of its parameter list, and its defaults: the fit at tt
PARAMETERS = ("I_CORE", "GAIN0", "GAIN1", "GAIN2", "GAIN3", "GAIN4", "GAIN5", "GAIN6", "GAIN7",
              "R_REF_NOM", "SUPPLY_COEF", "TEMP_COEF", "TEMP_COEF2", "SUPPLY_TEMP_COEF",
              "VDD_DROP", "SNK_DROP_COEF", "SNK_DROP_SLOPE", "SRC_DROP_COEF", "SRC_DROP_SLOPE",
              "RREF_EXP", "RREF_OPEN_SNK", "RREF_OPEN_SRC", "RREF_SHORT_SNK", "RREF_SHORT_SRC", "T_START",
              "R_SENSE_SRC", "R_SENSE_SRC_TC", "R_SENSE_SRC_TC2", "R_SENSE_SNK", "R_SENSE_SNK_TC", "R_SENSE_SNK_TC2",
              "I_REF_LOW", "I_REF_HIGH", "REF_OK_RISE_TAU", "T_REF_OK_UNDER", "T_REF_OK_OVER", "T_REF_OK_RETURN")
TYPICAL_CORNER = "tt"
TYPICAL_FIT = MODEL / "megmira_model_tt.params"
DEFAULTS = MODEL / "megmira_model_defaults.svh"
DEFAULTS_TOLERANCE = 1e-6


class BenchError(Exception):
    pass


def figures(text, names):
    """numbers printed as 'name = n1 n2 ...', one list per line, for each name asked"""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in found:
            continue
        values = []
        for word in match.group(2).split():
            try:
                value = float(word)
            except ValueError:
                raise BenchError("unreadable value in '%s'" % line.strip())
            if not math.isfinite(value):
                raise BenchError("value out of range in '%s'" % line.strip())
            values.append(value)
        if not values:
            raise BenchError("no value in '%s'" % line.strip())
        found[match.group(1)].append(values)
    for name, lines in found.items():
        if not lines:
            raise BenchError("%s not printed" % name)
    return found


def lines_of(found, name, count, width):
    lines = found[name]
    if len(lines) != count or any(len(line) != width for line in lines):
        raise BenchError("%s: expected %d lines of %d values, got %s" % (name, count, width, [len(line) for line in lines]))
    return lines


def solve(matrix, vector):
    """gaussian elimination with partial pivoting"""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BenchError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for c in range(column, size + 1):
                rows[r][c] -= factor * rows[column][c]
    result = [0.0] * size
    for r in range(size - 1, -1, -1):
        total = rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))
        result[r] = total / rows[r][r]
    return result


def least_squares(basis_rows, values):
    width = len(basis_rows[0])
    normal = [[sum(row[i] * row[j] for row in basis_rows) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * value for row, value in zip(basis_rows, values)) for i in range(width)]
    return solve(normal, right)


def grid(points):
    """points (celsius, supply, value) on a full grid, each pair once"""
    temperatures = sorted({p[0] for p in points})
    supplies = sorted({p[1] for p in points})
    pairs = {(p[0], p[1]) for p in points}
    if len(pairs) != len(points) or len(pairs) != len(temperatures) * len(supplies):
        raise BenchError("the sweep is not a full grid of supply and temperature")
    return temperatures, supplies


def fit_core(text):
    """I = I_CORE (1 + SUPPLY_COEF dV + TEMP_COEF dT + TEMP_COEF2 dT^2 + SUPPLY_TEMP_COEF dV dT)"""
    found = figures(text, ["core_point"])
    points = [tuple(line) for line in found["core_point"]]
    if any(len(p) != 3 for p in points):
        raise BenchError("core_point: expected celsius, supply and current on each line")
    temperatures, supplies = grid(points)
    if len(temperatures) < 3 or len(supplies) < 2:
        raise BenchError("core sweep needs three temperatures and two supplies")
    for celsius, supply, current in points:
        if current < LEAST_CORE_CURRENT:
            raise BenchError("core off at %g C, %g V: %g A" % (celsius, supply, current))

    basis = []
    for celsius, supply, _ in points:
        dv, dt = supply - VDD_NOM, celsius - TEMP_NOM
        basis.append([1.0, dv, dt, dt * dt, dv * dt])
    c = least_squares(basis, [p[2] for p in points])
    parameters = {
        "I_CORE": c[0],
        "SUPPLY_COEF": c[1] / c[0],
        "TEMP_COEF": c[2] / c[0],
        "TEMP_COEF2": c[3] / c[0],
        "SUPPLY_TEMP_COEF": c[4] / c[0],
    }
    residual = max(abs(core_current(parameters, p[1], p[0]) / p[2] - 1) for p in points) * 100
    return parameters, residual


def core_current(parameters, supply, celsius):
    dv, dt = supply - VDD_NOM, celsius - TEMP_NOM
    return parameters["I_CORE"] * (1 + parameters["SUPPLY_COEF"] * dv + parameters["TEMP_COEF"] * dt
                                   + parameters["TEMP_COEF2"] * dt * dt + parameters["SUPPLY_TEMP_COEF"] * dv * dt)


def output_points(text, name, width=OUTPUTS + 1):
    """lines 'name = x i0 ... i7' as (x, [currents]), currents in A, each positive"""
    points = []
    for line in figures(text, [name])[name]:
        if len(line) != width:
            raise BenchError("%s: expected %d values on each line, got %d" % (name, width, len(line)))
        if any(current <= 0 for current in line[1:]):
            raise BenchError("%s: an output without current at %g" % (name, line[0]))
        points.append((line[0], line[1:]))
    if len({x for x, _ in points}) != len(points):
        raise BenchError("%s: a point printed twice" % name)
    return points


def mean(values):
    return sum(values) / len(values)


def golden_minimum(function, low, high, steps=200):
    """x in [low, high] where function has its least value, for a function with one minimum there"""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def fit_exponential(points):
    """loss = COEF (exp((VDD_MIN - V) / SLOPE) - 1) by least squares, points (supply, loss);
    COEF in closed form for each SLOPE, SLOPE searched over 1 mV to 10 V on a log scale"""
    def coefficient(slope):
        shape = [math.expm1((VDD_MIN - v) / slope) for v, _ in points]
        return sum(x * y for x, (_, y) in zip(shape, points)) / sum(x * x for x in shape)

    def misfit(log_slope):
        slope = math.exp(log_slope)
        coef = coefficient(slope)
        return sum((y - coef * math.expm1((VDD_MIN - v) / slope)) ** 2 for v, y in points)

    slope = math.exp(golden_minimum(misfit, math.log(1e-3), math.log(10.0)))
    return coefficient(slope), slope


def fit_low_supply(text):
    """below VDD_MIN each output is I(V) = I(VDD_MIN) (1 - COEF (exp((VDD_MIN - V) / SLOPE) - 1)),
    COEF and SLOPE fitted on the mean of each polarity between VDD_DROP and VDD_MIN. VDD_DROP
    is the highest supply at which an output has left DROPOUT of its value at VDD_MIN,
    interpolated linearly between the two swept supplies around it"""
    points = sorted(output_points(text, "supply_point"), key=lambda p: -p[0])
    if not points or abs(points[0][0] - VDD_MIN) > 1e-9:
        raise BenchError("supply sweep does not start at %g V" % VDD_MIN)
    reference = points[0][1]
    ratios = [(v, [i / r for i, r in zip(currents, reference)]) for v, currents in points]

    dropout = None
    for (upper_v, upper), (lower_v, lower) in zip(ratios, ratios[1:]):
        upper_loss = max(abs(1 - r) for r in upper)
        lower_loss = max(abs(1 - r) for r in lower)
        if lower_loss > DROPOUT:
            dropout = upper_v - (upper_v - lower_v) * (DROPOUT - upper_loss) / (lower_loss - upper_loss)
            break
    if dropout is None:
        raise BenchError("no output left %g %% of its value down to %g V" % (DROPOUT * 100, ratios[-1][0]))

    kept = [(v, r) for v, r in ratios if v >= dropout]
    if len(kept) < LEAST_POINTS_ABOVE_DROPOUT + 1:
        raise BenchError("only %d swept supplies between %g V and the dropout at %.4g V" % (len(kept), VDD_MIN, dropout))
    parameters = {"VDD_DROP": dropout}
    residual = 0.0
    for name, outputs in (("SNK", slice(0, SINKS)), ("SRC", slice(SINKS, OUTPUTS))):
        loss = [(v, 1 - mean(r[outputs])) for v, r in kept]
        coef, slope = fit_exponential(loss)
        parameters[name + "_DROP_COEF"] = coef
        parameters[name + "_DROP_SLOPE"] = slope
        for v, r in kept:
            model = 1 - coef * math.expm1((VDD_MIN - v) / slope)
            residual = max(residual, max(abs(model / x - 1) for x in r[outputs]) * 100)
    return parameters, residual


def currents_at(text, name, x):
    """each output's current at x, interpolated linearly between the two points around it"""
    points = sorted(output_points(text, name))
    for (low, below), (high, above) in zip(points, points[1:]):
        if low <= x <= high:
            share = (x - low) / (high - low)
            return [b + (a - b) * share for b, a in zip(below, above)]
    raise BenchError("%s: %g outside the points printed" % (name, x))


def fit_reference(text):
    """I(R) = I(R_REF_NOM) (R_REF_NOM / R)^RREF_EXP, RREF_EXP by least squares on the logarithms
    of every output over the specified range, held between RREF_OPEN and RREF_SHORT: each
    polarity's mean current with R_REF open and shorted over its nominal current"""
    points = dict(output_points(text, "rref_point"))
    for ohm, what in ((R_REF_NOM, "nominal"), (R_REF_OPEN, "open"), (R_REF_SHORT, "shorted")):
        if ohm not in points:
            raise BenchError("R_REF sweep has no %s point (%g Ohm)" % (what, ohm))
    inside = [ohm for ohm in points if R_REF_RANGE[0] <= ohm <= R_REF_RANGE[1] and ohm != R_REF_NOM]
    if min(inside, default=R_REF_NOM) > R_REF_RANGE[0] or max(inside, default=R_REF_NOM) < R_REF_RANGE[1]:
        raise BenchError("R_REF sweep does not reach both ends of %g to %g Ohm" % R_REF_RANGE)

    nominal = points[R_REF_NOM]
    pairs = [(math.log(R_REF_NOM / ohm), math.log(i / n)) for ohm in inside for i, n in zip(points[ohm], nominal)]
    exponent = sum(x * y for x, y in pairs) / sum(x * x for x, _ in pairs)
    parameters = {"R_REF_NOM": R_REF_NOM, "RREF_EXP": exponent}
    for name, outputs in (("SNK", slice(0, SINKS)), ("SRC", slice(SINKS, OUTPUTS))):
        for ohm, label in ((R_REF_OPEN, "OPEN"), (R_REF_SHORT, "SHORT")):
            ratio = mean([i / n for i, n in zip(points[ohm][outputs], nominal[outputs])])
            parameters["RREF_%s_%s" % (label, name)] = ratio
        if not parameters["RREF_OPEN_" + name] < 1 < parameters["RREF_SHORT_" + name]:
            raise BenchError("%s outputs do not fall with R_REF open and rise with it shorted" % name.lower())
    residual = max(abs((R_REF_NOM / ohm) ** exponent * n / i - 1)
                   for ohm in inside for i, n in zip(points[ohm], nominal)) * 100
    return parameters, residual


def reference_ratio(parameters, ohm):
    """the model's sink current over its nominal at R_REF = ohm, held between open and shorted"""
    follow = (parameters["R_REF_NOM"] / ohm) ** parameters["RREF_EXP"]
    return min(max(follow, parameters["RREF_OPEN_SNK"]), parameters["RREF_SHORT_SNK"])


def fit_ref_check(text, parameters, supply, celsius):
    """I_REF_LOW and I_REF_HIGH: the model's core current at the R_REF where the transistors'
    REF_OK falls, towards open and towards shorted, so the model switches where they do"""
    edges = [line[0] for line in lines_of(figures(text, ["ref_ok_edge"]), "ref_ok_edge", 2, 1)]
    opened, shorted = edges
    if not (shorted < R_REF_RANGE[0] and R_REF_RANGE[1] < opened):
        raise BenchError("REF_OK falls inside the R_REF range (%g and %g Ohm)" % (shorted, opened))
    current = core_current(parameters, supply, celsius)
    return {"I_REF_LOW": current * reference_ratio(parameters, opened),
            "I_REF_HIGH": current * reference_ratio(parameters, shorted)}, (opened, shorted)


def ref_ok_points(text):
    """R_REF and the transistors' REF_OK, 0 or 1, from lines 'ref_ok_point = ohm level'"""
    points = {}
    for ohm, level in lines_of(figures(text, ["ref_ok_point"]), "ref_ok_point", 7, 2):
        if level not in (0.0, 1.0) or ohm in points:
            raise BenchError("ref_ok_point: unreadable point at %g Ohm" % ohm)
        points[ohm] = int(level)
    return points


def model_ref_ok(text):
    levels = [line[0] for line in figures(text, ["ref_ok"])["ref_ok"]]
    if len(levels) != 1 or levels[0] not in (0.0, 1.0):
        raise BenchError("model REF_OK unreadable: %s" % levels)
    return int(levels[0])


def fit_sense(text):
    """R = R_SENSE (1 + R_SENSE_TC dT + R_SENSE_TC2 dT^2) for each resistor"""
    found = figures(text, ["sense_point"])
    points = found["sense_point"]
    if any(len(p) != 3 for p in points):
        raise BenchError("sense_point: expected celsius and two resistances on each line")
    temperatures = [p[0] for p in points]
    if len(set(temperatures)) != len(points) or len(points) < 3:
        raise BenchError("sense sweep needs three distinct temperatures")
    if any(p[1] <= 0 or p[2] <= 0 for p in points):
        raise BenchError("sense resistance not positive")

    basis = [[1.0, t - TEMP_NOM, (t - TEMP_NOM) ** 2] for t in temperatures]
    parameters = {}
    for column, name in ((1, "SRC"), (2, "SNK")):
        c = least_squares(basis, [p[column] for p in points])
        parameters["R_SENSE_" + name] = c[0]
        parameters["R_SENSE_%s_TC" % name] = c[1] / c[0]
        parameters["R_SENSE_%s_TC2" % name] = c[2] / c[0]
    return parameters


def fit_gains(core_text, mirror_text):
    """each output over the core current: feed over core, times the mirror's copy ratio"""
    corner = lines_of(figures(core_text, ["corner_current_a"]), "corner_current_a", 1, 3)[0]
    core, feed_p, feed_n = corner
    if core < LEAST_CORE_CURRENT or feed_p <= 0 or feed_n <= 0:
        raise BenchError("core or feeds off at the corner: %s" % corner)
    found = figures(mirror_text, ["sink_gain", "source_gain"])
    sinks = [line[0] for line in lines_of(found, "sink_gain", 4, 1)]
    sources = [line[0] for line in lines_of(found, "source_gain", 4, 1)]
    gains = [feed_p / core * g for g in sinks] + [feed_n / core * g for g in sources]
    return {"GAIN%d" % k: gain for k, gain in enumerate(gains)}


def fit_startup(text):
    """T_START = settle time after EN rises at a steady supply, which the model counts from EN and
    the supply both good. The settle time after the ramp passes 1.62 V comes back as a figure"""
    found = figures(text, ["supply_settle_us", "enable_settle_us"])
    supply = lines_of(found, "supply_settle_us", 1, 1)[0][0]
    enable = lines_of(found, "enable_settle_us", 1, 1)[0][0]
    # the settle script prints 1000 us for an output that is dead or never settles
    for name, value in (("supply", supply), ("enable", enable)):
        if value < 0 or value >= 1000:
            raise BenchError("outputs never settled after the %s step (%g us)" % (name, value))
    return {"T_START": enable * 1e-6}, supply


REF_OK_EVENTS = ("enable", "short", "release", "open")


def ref_ok_delays(text):
    """REF_OK's delay after EN rises, R_REF is shorted, released and opened, in s, from the lines
    'ref_ok_event_s' and 'ref_ok_edge_s' (four times each, in that order); REF_OK must have been
    low before EN and each edge must come after its own event and before the next one"""
    found = figures(text, ["ref_ok_disabled_level", "ref_ok_event_s", "ref_ok_edge_s"])
    level = lines_of(found, "ref_ok_disabled_level", 1, 1)[0][0]
    events = lines_of(found, "ref_ok_event_s", 1, len(REF_OK_EVENTS))[0]
    edges = lines_of(found, "ref_ok_edge_s", 1, len(REF_OK_EVENTS))[0]
    if not 0 <= level < 1:
        raise BenchError("REF_OK high before EN rose (%g of half the supply)" % level)
    if any(later <= earlier for earlier, later in zip(events, events[1:])) or events[0] <= 0:
        raise BenchError("REF_OK stimulus out of order: %s" % events)
    delays = {}
    for k, name in enumerate(REF_OK_EVENTS):
        following = events[k + 1] if k + 1 < len(events) else math.inf
        if not events[k] < edges[k] < following:
            raise BenchError("REF_OK: no edge after the %s step (event %g s, edge %g s)" % (name, events[k], edges[k]))
        delays[name] = edges[k] - events[k]
    return delays


def ref_ok_range(text):
    """REF_OK's delay after EN at each end of the R_REF range, in s, from lines 'ref_ok_range_s = ohm
    EN rising, REF_OK rising'"""
    delays = {}
    for ohm, enabled, rose in lines_of(figures(text, ["ref_ok_range_s"]), "ref_ok_range_s", len(R_REF_RANGE), 3):
        if ohm in delays:
            raise BenchError("REF_OK: rise after EN at %g Ohm printed twice" % ohm)
        if not 0 < enabled < rose:
            raise BenchError("REF_OK: no rise after EN at %g Ohm (EN %g s, REF_OK %g s)" % (ohm, enabled, rose))
        delays[ohm] = rose - enabled
    if sorted(delays) != sorted(R_REF_RANGE):
        raise BenchError("REF_OK: rise after EN not at both ends of %g to %g Ohm" % R_REF_RANGE)
    return delays


def fit_ref_ok_timing(text, current, threshold):
    """REF_OK's delays as the model takes them. After EN the detector's copy of the core current
    charges towards the lower threshold, so REF_OK rises REF_OK_RISE_TAU ln(I / (I - I_REF_LOW))
    after EN, and REF_OK_RISE_TAU comes from the rise at the core current of the fit. REF_OK falls
    once the core current is over the window (R_REF shorted) or under it (R_REF open), and rises
    once it is back inside"""
    delays = ref_ok_delays(text)
    if not 0 < threshold < current:
        raise BenchError("core current %g A not above the lower threshold %g A" % (current, threshold))
    return {"REF_OK_RISE_TAU": delays["enable"] / math.log(current / (current - threshold)),
            "T_REF_OK_OVER": delays["short"], "T_REF_OK_RETURN": delays["release"], "T_REF_OK_UNDER": delays["open"]}


def delay_errors(model_text, transistor_text):
    """magnitude of model against transistors for each REF_OK delay, in us, to 1 ns"""
    model = ref_ok_delays(model_text)
    transistors = ref_ok_delays(transistor_text)
    return {name: round(abs(model[name] - transistors[name]) * 1e6, 3) for name in REF_OK_EVENTS}


def params_text(parameters, corner, supply, celsius):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing or len(parameters) != len(PARAMETERS):
        raise BenchError("parameters missing or extra: %s" % (missing or sorted(set(parameters) - set(PARAMETERS))))
    lines = ["# written by model/extract.py, the model bench, at %s (%g V, %g C)" % (corner, supply, celsius)]
    lines += ["%s = %.10g" % (name, parameters[name]) for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def read_params(text):
    """every parameter of the model once, from lines 'NAME = value'; '#' starts a comment line"""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line.strip())
        if not match or match.group(1) in values:
            raise BenchError("parameters: unreadable or repeated line '%s'" % line.strip())
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError("parameters: unreadable value in '%s'" % line.strip())
        if not math.isfinite(value):
            raise BenchError("parameters: value out of range in '%s'" % line.strip())
        values[match.group(1)] = value
    if set(values) != set(PARAMETERS):
        raise BenchError("parameters missing or extra: %s" % sorted(set(values) ^ set(PARAMETERS)))
    return values


def defaults_text(parameters, source):
    """the model's defaults as macros, from the parameters that the model bench wrote at tt"""
    lines = ["// generated by model/extract.py --defaults %s, the model bench's fit at %s; regenerate, do not edit"
             % (source, TYPICAL_CORNER),
             "`ifndef MEGMIRA_MODEL_DEFAULTS", "`define MEGMIRA_MODEL_DEFAULTS"]
    lines += ["`define MEGMIRA_%s %.10g" % (name, parameters[name]) for name in PARAMETERS]
    lines += ["`endif"]
    return "\n".join(lines) + "\n"


def defaults_differences(fitted, recorded):
    """parameters of this fit that differ from the recorded one by more than DEFAULTS_TOLERANCE"""
    return [name for name in PARAMETERS
            if abs(fitted[name] - recorded[name]) > DEFAULTS_TOLERANCE * max(abs(fitted[name]), abs(recorded[name]))]


def currents(text):
    lines = lines_of(figures(text, ["iout_ua"]), "iout_ua", OUTPUTS, 1)
    return [line[0] for line in lines]


def errors(model_text, transistor_text):
    """magnitude of model against transistors, in % of the transistor current, output 0 first"""
    model = currents(model_text)
    transistors = currents(transistor_text)
    result = []
    for k, (m, t) in enumerate(zip(model, transistors)):
        if t <= 0:
            raise BenchError("output %d: transistor current %g uA, no reference" % (k, t))
        result.append(abs(m - t) / t * 100)
    return result


def flatten(path, root, seen=()):
    """the deck with every .include written out in place, paths taken from each file's folder"""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError("%s includes itself" % path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            lines.extend(flatten(path.parent / match.group(1), root, seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", root))
    return lines


def kit_cell(name):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(name), text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("%s not in %s" % (name, library))
    return match.group(0)


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except (KeyError, ValueError) as problem:
            raise BenchError("signoff environment incomplete: %s" % problem)
        self.kit = self.folder / "kit_cells.spice"
        self.kit.write_text(kit_cell("sky130_fd_sc_hd__buf_2") + "\n")

    def spice(self, name, deck, parameters=None):
        run = self.folder / name
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
            "setcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)

        # ngspice lowercases the cosimulation's file name, so the deck reaches the project
        # through a lower-case link in the run folder
        link = run / "project"
        if not link.is_symlink():
            link.symlink_to(ROOT)
        body = flatten(deck, "./project")
        lines = [body[0], ".include %s" % self.header, ".include %s" % self.netlist, ".include %s" % self.kit]
        lines += [".param %s=%.10g" % item for item in (parameters or {}).items()]
        lines += body[1:]
        (run / "run.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (run / "run.log").write_text(text)
        failures = [line for line in text.splitlines()
                    if line.strip().lower().startswith("error") or "unable to open input file" in line.lower()]
        if result.returncode != 0 or failures:
            raise BenchError("%s: ngspice failed (%s)" % (name, failures[0] if failures else "exit %d" % result.returncode))
        return text

    def model(self, parameters, name="model", vdd=None, r_ref=R_REF_NOM, stimulus=()):
        """the model in Icarus, ramped as in the main deck or as stimulus asks, at this corner's temperature"""
        run = self.folder / name
        run.mkdir(exist_ok=True)
        settings = dict(parameters, VDD=self.vdd if vdd is None else vdd, TEMP=self.temp, R_REF=r_ref)
        command = ["iverilog", "-g2012", "-I", str(ROOT), "-s", "megmira_model_run", "-o", "model.vvp"]
        command += ["-Pmegmira_model_run.%s=%.10g" % item for item in settings.items()]
        command += [str(MODEL / "megmira_model_run.sv"), str(MODEL / "megmira_model.sv")]
        compiled = subprocess.run(command, cwd=run, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError("icarus compile failed: %s" % (compiled.stdout + compiled.stderr).strip())
        result = subprocess.run(["vvp", "-n", "model.vvp"] + list(stimulus), cwd=run, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (run / "run.log").write_text(text)
        if result.returncode != 0:
            raise BenchError("icarus run failed: %s" % text.strip())
        return text


def errors_against(model_text, transistors):
    """magnitude of model against transistor currents in A, in % of the transistor current"""
    return errors(model_text, "\n".join("iout_ua = %.10g" % (i * 1e6) for i in transistors))


def run_bench():
    bench = Bench()

    # input nodes of the mirrors at the nominal feed, for the core's feed terminations
    first = figures(bench.spice("mirrors_nominal", MODEL / "mirrors.sp", {"feed_p": 20e-6, "feed_n": 20e-6}), ["input_v"])
    na_v, pa_v = lines_of(first, "input_v", 1, 2)[0]

    core_text = bench.spice("core", MODEL / "core.sp", {"na_v": na_v, "pa_v": pa_v})
    core_parameters, residual = fit_core(core_text)
    corner = lines_of(figures(core_text, ["corner_current_a"]), "corner_current_a", 1, 3)[0]
    mirror_text = bench.spice("mirrors", MODEL / "mirrors.sp", {"feed_p": corner[1], "feed_n": corner[2]})
    gains = fit_gains(core_text, mirror_text)
    sense = fit_sense(bench.spice("sense", MODEL / "sense.sp"))
    startup, supply_settle_us = fit_startup(bench.spice("startup", MODEL / "startup.sp"))
    timing_text = bench.spice("ref_ok", MODEL / "ref_ok.sp")
    outputs_text = bench.spice("outputs", MODEL / "outputs.sp")
    low, low_residual = fit_low_supply(outputs_text)
    reference, reference_residual = fit_reference(outputs_text)

    parameters = dict(core_parameters, **gains, **low, **reference, **startup, **sense)
    check, edges = fit_ref_check(outputs_text, parameters, bench.vdd, bench.temp)
    parameters.update(check)
    parameters.update(fit_ref_ok_timing(timing_text, core_current(parameters, bench.vdd, bench.temp),
                                        parameters["I_REF_LOW"]))
    (bench.folder / "megmira_model.params").write_text(params_text(parameters, bench.corner, bench.vdd, bench.temp))
    model_text = bench.model(parameters)
    transistor_text = bench.spice("macro", ROOT / "benches/main.sp")
    differences = errors(model_text, transistor_text)

    # the model against the macro's own operating points below the range and with R_REF open and shorted
    dropout = float("%.10g" % parameters["VDD_DROP"])
    low_errors = errors_against(bench.model(parameters, "model_1v60", vdd=1.60), currents_at(outputs_text, "supply_point", 1.60))
    dropout_errors = errors_against(bench.model(parameters, "model_dropout", vdd=dropout),
                                    currents_at(outputs_text, "supply_point", dropout))
    swept = dict(output_points(outputs_text, "rref_point"))
    open_text = bench.model(parameters, "model_rref_open", r_ref=R_REF_OPEN)
    short_text = bench.model(parameters, "model_rref_short", r_ref=R_REF_SHORT)
    open_errors = errors_against(open_text, swept[R_REF_OPEN])
    short_errors = errors_against(short_text, swept[R_REF_SHORT])

    # REF_OK of the model against the transistors at every R_REF of the sweep, and its delays
    mismatches = 0
    for ohm, level in sorted(ref_ok_points(outputs_text).items()):
        name = "model_ref_ok_%d" % round(ohm)
        known = {R_REF_NOM: model_text, R_REF_OPEN: open_text, R_REF_SHORT: short_text}
        text = known[ohm] if ohm in known else bench.model(parameters, name, r_ref=ohm)
        mismatches += model_ref_ok(text) != level
    model_timing_text = bench.model(parameters, "model_ref_ok_timing", stimulus=["+ref_ok"])
    model_delays = ref_ok_delays(model_timing_text)
    transistor_delays = ref_ok_delays(timing_text)
    delay_error = delay_errors(model_timing_text, timing_text)

    # REF_OK's rise after EN at both ends of the R_REF range, which the fit does not use
    transistor_rise = ref_ok_range(timing_text)
    transistor_rise[R_REF_NOM] = transistor_delays["enable"]
    model_rise = {R_REF_NOM: model_delays["enable"]}
    for ohm in R_REF_RANGE:
        model_rise[ohm] = ref_ok_delays(bench.model(parameters, "model_ref_ok_timing_%d" % round(ohm), r_ref=ohm,
                                                    stimulus=["+ref_ok"]))["enable"]
    rise_ohms = sorted(model_rise)

    # at tt, the fit against the model's defaults
    stale = None
    if bench.corner == TYPICAL_CORNER:
        recorded = read_params(TYPICAL_FIT.read_text())
        stale = defaults_differences(parameters, recorded)
        for name in stale:
            print("model bench: %s fitted %.10g, default %.10g" % (name, parameters[name], recorded[name]), file=sys.stderr)

    print("core_current_ua = %.6g" % (parameters["I_CORE"] * 1e6))
    print("core_fit_residual_pct = %.4g" % residual)
    for k in range(OUTPUTS):
        print("output_gain = %.6g" % parameters["GAIN%d" % k])
    print("startup_supply_us = %.4g" % supply_settle_us)
    print("startup_enable_us = %.4g" % (startup["T_START"] * 1e6))
    print("sense_src_kohm = %.5g" % (sense["R_SENSE_SRC"] / 1e3))
    print("sense_snk_kohm = %.5g" % (sense["R_SENSE_SNK"] / 1e3))
    print("dropout_supply_v = %.4g" % parameters["VDD_DROP"])
    print("low_supply_fit_residual_pct = %.4g" % low_residual)
    print("rref_exponent = %.4g" % parameters["RREF_EXP"])
    print("rref_fit_residual_pct = %.4g" % reference_residual)
    print("ref_ok_open_kohm = %.4g" % (edges[0] / 1e3))
    print("ref_ok_short_kohm = %.4g" % (edges[1] / 1e3))
    print("ref_ok_low_ua = %.4g" % (parameters["I_REF_LOW"] * 1e6))
    print("ref_ok_high_ua = %.4g" % (parameters["I_REF_HIGH"] * 1e6))
    print("ref_ok_mismatches = %d" % mismatches)
    for ohm in rise_ohms:
        print("ref_ok_enable_us = %.4g" % (transistor_rise[ohm] * 1e6))
    for name in REF_OK_EVENTS[1:]:
        print("ref_ok_%s_us = %.4g" % (name, transistor_delays[name] * 1e6))
    for ohm in rise_ohms:
        print("model_ref_ok_enable_us = %.4g" % (model_rise[ohm] * 1e6))
    for name in REF_OK_EVENTS[1:]:
        print("model_ref_ok_%s_us = %.4g" % (name, model_delays[name] * 1e6))
    for ohm in rise_ohms:
        print("ref_ok_rise_error_us = %.4g" % round(abs(model_rise[ohm] - transistor_rise[ohm]) * 1e6, 3))
    print("ref_ok_rise_error_us = %.4g" % delay_error["release"])
    for name in ("short", "open"):
        print("ref_ok_fall_error_us = %.4g" % delay_error[name])
    if stale is not None:
        print("defaults_mismatches = %d" % len(stale))
    for value in currents(model_text):
        print("model_iout_ua = %.6g" % value)
    for value in currents(transistor_text):
        print("transistor_iout_ua = %.6g" % value)
    for value in differences:
        print("iout_error_pct = %.4g" % value)
    for value in low_errors:
        print("low_supply_error_pct = %.4g" % value)
    for value in dropout_errors:
        print("dropout_error_pct = %.4g" % value)
    for value in open_errors:
        print("rref_open_error_pct = %.4g" % value)
    for value in short_errors:
        print("rref_short_error_pct = %.4g" % value)


def write_defaults(source):
    """python3 model/extract.py --defaults PARAMS: the defaults file for the fit that PARAMS holds"""
    sys.stdout.write(defaults_text(read_params(Path(source).read_text()), source))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--defaults"] and len(sys.argv) == 3:
            write_defaults(sys.argv[2])
        elif len(sys.argv) == 1:
            run_bench()
        else:
            raise BenchError("usage: python3 model/extract.py [--defaults PARAMS]")
    except (BenchError, OSError) as problem:
        print("model bench failed: %s" % problem, file=sys.stderr)
        sys.exit(1)

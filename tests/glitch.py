#!/usr/bin/env python3
"""python3 tests/glitch.py: the selftest deck's glitch figure on signals with a known answer"""
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "measure"))
import glitch  # noqa: E402

STEP = 1e-9
END = 100e-6
QUIET = (4.5e-6, 5.0e-6)
WINDOW = (5.0e-6, 64.5e-6)
TO_END = (5.0e-6, None)
failures = 0


def check(name, condition):
    global failures
    print("%s  %s" % ("PASS" if condition else "FAIL", name))
    failures += not condition


# every output at 20 uA, none selected
def quiet():
    time = [k * STEP * 10 for k in range(int(END / STEP / 10) + 1)]
    vectors = {"time": time}
    for k, output in enumerate(glitch.OUTPUTS):
        vectors[output] = [20e-6] * len(time)
        vectors["sel%d" % k] = [0.0] * len(time)
    return vectors


def at(vectors, moment):
    return min(range(len(vectors["time"])), key=lambda k: abs(vectors["time"][k] - moment))


def select(vectors, output, start, stop):
    for k, moment in enumerate(vectors["time"]):
        if start <= moment < stop:
            vectors["sel%d" % output][k] = 1.0


def poke(vectors, output, moment, current):
    vectors[glitch.OUTPUTS[output]][at(vectors, moment)] = current


def near(value, expected):
    return abs(value - expected) <= 1e-6 * max(1.0, abs(expected))


# a 3 % dip on an unselected sink, a 1 % rise on an unselected source, in both orders
vectors = quiet()
poke(vectors, 1, 30e-6, 19.4e-6)
poke(vectors, 5, 40e-6, 20.2e-6)
worst, where, _ = glitch.worst_deviation(vectors, QUIET, WINDOW)
check("worst of two unselected moves, larger first", near(worst, 3.0) and where[0] == "i_snk1")
vectors = quiet()
poke(vectors, 1, 30e-6, 20.2e-6)
poke(vectors, 5, 40e-6, 19.4e-6)
worst, where, _ = glitch.worst_deviation(vectors, QUIET, WINDOW)
check("worst of two unselected moves, larger last", near(worst, 3.0) and where[0] == "i_src1")

# the selected output's own peak, inside its selection and its settling, is not a glitch
vectors = quiet()
select(vectors, 0, 20e-6, 21e-6)
poke(vectors, 0, 20.5e-6, 200e-6)
poke(vectors, 0, 21e-6 + glitch.SETTLE - 20e-9, 60e-6)
poke(vectors, 2, 20.5e-6, 20.3e-6)
worst, where, peak = glitch.worst_deviation(vectors, QUIET, WINDOW)
check("selected output and its settling left out", near(worst, 1.5) and where[0] == "i_snk2")
check("selected output's own peak", near(peak, 200e-6))

# settling ends: a move after it counts
vectors = quiet()
select(vectors, 0, 20e-6, 21e-6)
poke(vectors, 0, 21e-6 + glitch.SETTLE + 50e-9, 21e-6)
worst, where, _ = glitch.worst_deviation(vectors, QUIET, WINDOW)
check("a move after the settling counts", near(worst, 5.0) and where[0] == "i_snk0")

# moves outside the window, and a quiet value taken from its own window
vectors = quiet()
poke(vectors, 3, 2e-6, 10e-6)
poke(vectors, 3, 95e-6, 10e-6)
worst, _, _ = glitch.worst_deviation(vectors, QUIET, WINDOW)
check("moves outside the window left out", near(worst, 0.0))

# a window to the end of the run takes the last moves too
vectors = quiet()
poke(vectors, 3, 99e-6, 19.5e-6)
worst, where, _ = glitch.worst_deviation(vectors, QUIET, TO_END)
check("a window to the end of the run reaches its last moves", near(worst, 2.5) and where[0] == "i_snk3")

# times as the decks write them
check("deck times read with their suffix",
      near(glitch.seconds("64.5u"), 64.5e-6) and near(glitch.seconds("5n"), 5e-9) and near(glitch.seconds("2e-6"), 2e-6))
try:
    glitch.seconds("5x")
    check("a garbled time is refused", False)
except ValueError:
    check("a garbled time is refused", True)

# a run that ends early, and a dead output, cannot give a figure
vectors = quiet()
for name in vectors:
    vectors[name] = vectors[name][:len(vectors[name]) // 2]
try:
    glitch.worst_deviation(vectors, QUIET, WINDOW)
    check("a run that ends early is refused", False)
except ValueError:
    check("a run that ends early is refused", True)
vectors = quiet()
vectors["i_src3"] = [0.0] * len(vectors["time"])
try:
    glitch.worst_deviation(vectors, QUIET, WINDOW)
    check("an output with no quiet current is refused", False)
except ValueError:
    check("an output with no quiet current is refused", True)

# raw files: ascii read back, a garbled point refused
names = ["time", "i_snk0", "sel0"]
rows = [(0.0, 1e-5, 0.0), (1e-9, 2e-5, 1.0)]
with tempfile.TemporaryDirectory() as folder:
    good = os.path.join(folder, "good.raw")
    text = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
            "No. Variables: 3", "No. Points: 2", "Variables:"]
    text += ["\t%d\t%s\tvoltage" % (k, name) for k, name in enumerate(names)]
    text.append("Values:")
    for point, row in enumerate(rows):
        text.append(" %d\t%r" % (point, row[0]))
        text += ["\t%r" % value for value in row[1:]]
    with open(good, "w") as raw:
        raw.write("\n".join(text) + "\n")
    vectors = glitch.read_raw(good)
    check("ascii raw read back", vectors["i_snk0"] == [1e-5, 2e-5] and vectors["sel0"] == [0.0, 1.0])
    bad = os.path.join(folder, "bad.raw")
    with open(bad, "w") as raw:
        raw.write("\n".join(text[:-1]) + "\n")
    try:
        glitch.read_raw(bad)
        check("garbled raw refused", False)
    except ValueError:
        check("garbled raw refused", True)

sys.exit(1 if failures else 0)

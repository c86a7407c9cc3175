#!/usr/bin/env python3
"""python3 tests/plots.py: the figures that doc/plots/plots.py computes, on known cases"""
import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))
import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "plots")
results = []


def check(name, got, want, tolerance=1e-9):
    if isinstance(want, list):
        ok = len(got) == len(want) and all(abs(g - w) <= tolerance for g, w in zip(got, want))
    else:
        ok = abs(got - want) <= tolerance
    results.append((ok, "%s: got %s, expected %s" % (name, got, want)))


def fails(name, call):
    try:
        got = call()
    except figures.RunError as problem:
        results.append((True, "%s: stopped: %s" % (name, problem)))
        return
    results.append((False, "%s: no error, got %s" % (name, got)))


def log(case):
    return figures.run_log(os.path.join(CASES, case), "main", "tt")


# currents and their deviation from the group mean, sinks and sources apart
known = figures.currents(log("known"))
check("eight currents in order", known, [20, 21, 19, 20, 10, 10.5, 10, 9.5])
check("deviation from the group mean", figures.group_deviations(known), [0, 5, -5, 0, 0, 5, 0, -5])
fails("a value that is not a number", lambda: figures.currents(log("garbled")))
fails("seven values of eight", lambda: figures.currents(log("short")))
fails("a dead output", lambda: figures.currents(log("dead")))
fails("a missing run", lambda: log("absent"))
fails("deviation of seven currents", lambda: figures.group_deviations(known[:7]))
check("group means, sinks first", figures.group_means(known), [20, 10])
check("group means, groups swapped", figures.group_means(known[4:] + known[:4]), [10, 20])
fails("group means of seven currents", lambda: figures.group_means(known[:7]))

# the worst keeps its sign, in either order
check("worst, negative last", figures.worst([1.0, 2.0, -3.0]), -3.0)
check("worst, negative first", figures.worst([-3.0, 2.0, 1.0]), -3.0)
check("worst, positive first", figures.worst([3.0, -1.0]), 3.0)
check("worst, positive last", figures.worst([-1.0, 3.0]), 3.0)
fails("worst of nothing", lambda: figures.worst([]))

# deviations after rising and falling edges of the ripple wave
edges = figures.edge_samples(figures.run_log(os.path.join(CASES, "edges"), "ripple_wave", "tt"))
check("quiet values of eight outputs", [quiet for quiet, _ in edges], [20, 20, 20, 20, 20, 20, 20, 10])
rising, falling = figures.edge_deviations(*edges[0])
check("sink after rising edges", rising, [1.0] * 7)
check("sink after falling edges", falling, [-1.5] * 8)
rising, falling = figures.edge_deviations(*edges[7])
check("source after rising edges, smaller quiet value", rising, [-2.0] * 7)
check("source after falling edges, smaller quiet value", falling, [3.0] * 8)
fails("ripple log with a sample missing",
      lambda: figures.edge_samples(figures.run_log(os.path.join(CASES, "edges_short"), "ripple_wave", "tt")))
fails("edges without a quiet value", lambda: figures.edge_deviations(0.0, [20.0] * 16))

check("sample sigma", figures.sigma([1.0, 2.0, 3.0, 4.0]), math.sqrt(5.0 / 3.0))
fails("sigma of one value", lambda: figures.sigma([1.0]))

# slope and supply change, rising and falling, in sweep order and reversed
temperatures = [0, 25, 50, 75, 100]
rising = [20 + 0.01 * t for t in temperatures]
check("slope, rising", figures.slope(temperatures, rising), 0.01)
check("slope, falling", figures.slope(temperatures, rising[::-1]), -0.01)
check("slope, reversed order", figures.slope(temperatures[::-1], rising[::-1]), 0.01)
fails("slope of one point", lambda: figures.slope([0], [20]))
fails("slope at one temperature", lambda: figures.slope([25, 25], [20, 21]))

supplies = [1.62, 1.8, 1.98]
check("change, rising", figures.change_pct(supplies, [20.0, 20.05, 20.1]), 0.5)
check("change, falling", figures.change_pct(supplies, [20.1, 20.05, 20.0]), -100 * 0.1 / 20.1)
check("change, reversed order", figures.change_pct(supplies[::-1], [20.1, 20.05, 20.0]), 0.5)
fails("change of mismatched lists", lambda: figures.change_pct(supplies, [20.0, 20.1]))

# waveform files as wrdata writes them
wave = figures.waveform(os.path.join(CASES, "wave.txt"), ["time", "ir0", "is0"])
check("waveform time", wave[0], [0, 1e-6, 2e-6], 1e-15)
check("waveform columns by name", wave[1] + wave[2], [0, 19.5, 19.6, 0, 20, 20.1])
fails("waveform without a column", lambda: figures.waveform(os.path.join(CASES, "wave.txt"), ["time", "ir1"]))
fails("waveform with nan", lambda: figures.waveform(os.path.join(CASES, "wave_nan.txt"), ["time", "is0"]))
fails("waveform with a short row", lambda: figures.waveform(os.path.join(CASES, "wave_short_row.txt"), ["time"]))
fails("missing waveform", lambda: figures.waveform(os.path.join(CASES, "absent.txt"), ["time"]))

failed = 0
for ok, text in results:
    failed += not ok
    print("%s  %s" % ("PASS" if ok else "FAIL", text))
sys.exit(1 if failed else 0)

#!/usr/bin/env python3
"""python3 benches/measure/glitch.py --quiet START STOP --from START [--to STOP] [RAW]:
worst move of an unselected output, against its mean between the quiet times"""
import argparse
import os
import struct

# an output counts as selected from just before its first gate moves until its own lane
# has taken its current back, which takes about 0.3 us at tt once its lane gate closes
LEAD = 5e-9
SETTLE = 1e-6

OUTPUTS = ["i_snk0", "i_snk1", "i_snk2", "i_snk3", "i_src0", "i_src1", "i_src2", "i_src3"]


def read_raw(path):
    """Vectors of one ngspice raw file, binary or ascii, by name."""
    with open(path, "rb") as raw:
        data = raw.read()
    names, count, points, offset = [], None, None, 0
    while True:
        end = data.index(b"\n", offset)
        line = data[offset:end].decode()
        offset = end + 1
        key = line.split(":", 1)[0].strip()
        if key == "No. Variables":
            count = int(line.split(":", 1)[1])
        elif key == "No. Points":
            points = int(line.split(":", 1)[1])
        elif key == "Variables":
            for _ in range(count):
                end = data.index(b"\n", offset)
                names.append(data[offset:end].decode().split()[1])
                offset = end + 1
        elif key in ("Binary", "Values"):
            break
    if count is None or points is None or len(names) != count:
        raise ValueError("%s: no raw header" % path)
    if key == "Binary":
        values = struct.unpack_from("<%dd" % (count * points), data, offset)
    else:
        words = data[offset:].split()
        values = []
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if len(row) != count + 1 or int(row[0]) != point:
                raise ValueError("%s: point %d is garbled" % (path, point))
            values.extend(float(word) for word in row[1:])
    return {name: values[k::count] for k, name in enumerate(names)}


def mean_over(time, values, start, stop):
    area = span = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right > left:
            area += (values[k - 1] + values[k]) / 2 * (right - left)
            span += right - left
    if span <= 0:
        raise ValueError("no samples between %g and %g s" % (start, stop))
    return area / span


def excluded(time, selected):
    """Per sample, whether its output is selected or still settling from it."""
    spans = []
    for k in range(1, len(time)):
        if selected[k] > 0.5 >= selected[k - 1]:
            spans.append((time[k] - LEAD, time[k]))
        elif selected[k] <= 0.5 < selected[k - 1]:
            spans.append((time[k], time[k] + SETTLE))
    spans.sort()
    marks, span = [], 0
    for k, moment in enumerate(time):
        while span < len(spans) and spans[span][1] < moment:
            span += 1
        inside = span < len(spans) and spans[span][0] <= moment
        marks.append(selected[k] > 0.5 or inside)
    return marks


def worst_deviation(vectors, quiet, window):
    """Worst unselected deviation in percent with its output and time, and the
    selected outputs' own peak current; a window without its end runs to the end of the run."""
    time = vectors["time"]
    if len(time) < 2 or time[-1] <= window[0]:
        raise ValueError("the run ends before %g s" % window[0])
    if window[1] is None:
        window = (window[0], time[-1])
    elif time[-1] < window[1]:
        raise ValueError("the run ends before %g s" % window[1])
    worst, where, peak = 0.0, None, 0.0
    for k, output in enumerate(OUTPUTS):
        current, selected = vectors[output], vectors["sel%d" % k]
        level = mean_over(time, current, *quiet)
        if level <= 0:
            raise ValueError("%s has no quiet current" % output)
        marks = excluded(time, selected)
        for index, moment in enumerate(time):
            if not window[0] <= moment <= window[1]:
                continue
            if marks[index]:
                peak = max(peak, abs(current[index]))
                continue
            deviation = abs(current[index] - level) / level * 100
            if deviation > worst:
                worst, where = deviation, (output, moment)
    return worst, where, peak


SUFFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def seconds(text):
    """A time as the decks write it (5u, 64.5u, 2e-6)."""
    scale = SUFFIXES.get(text[-1:], 1.0)
    return float(text[:-1] if text[-1:] in SUFFIXES else text) * scale


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--quiet", nargs=2, required=True, type=seconds)
    parser.add_argument("--from", dest="start", required=True, type=seconds)
    parser.add_argument("--to", dest="stop", type=seconds)
    parser.add_argument("raw", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "glitch.raw"))
    arguments = parser.parse_args()
    worst, where, peak = worst_deviation(read_raw(arguments.raw), tuple(arguments.quiet),
                                         (arguments.start, arguments.stop))
    if where:
        print("glitch: worst unselected output %s at %.4f us" % (where[0], where[1] * 1e6))
    print("glitch_pct = %.4g" % worst)
    print("selected_peak_ua = %.4g" % (peak * 1e6))


if __name__ == "__main__":
    main()

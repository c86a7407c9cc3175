import math
import os
import re

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
OUTPUTS = ["snk0", "snk1", "snk2", "snk3", "src0", "src1", "src2", "src3"]


class RunError(Exception):
    pass


def run_log(folder, bench, where):
    path = os.path.join(folder, "spec", bench, where, "run.log")
    if not os.path.isfile(path):
        raise RunError("%s: no run log" % path)
    return path


def printed(path, name, count):
    """Values printed as 'name = number' in a run log, exactly count of them."""
    values = []
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line.strip())
            if not match or match.group(1) != name:
                continue
            text = match.group(2)
            if not NUMBER.match(text):
                raise RunError("%s: %s = %s is not a number" % (path, name, text))
            values.append(float(text))
    if len(values) != count:
        raise RunError("%s: %d values of %s, expected %d" % (path, len(values), name, count))
    return values


def currents(path):
    """The eight output currents in uA, sinks first; a dead or negative one is an error."""
    values = printed(path, "iout_ua", len(OUTPUTS))
    for output, value in zip(OUTPUTS, values):
        if not value > 0:
            raise RunError("%s: %s carries %g uA" % (path, output, value))
    return values


def waveform(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RunError("%s: no waveform file" % path)
    with open(path) as data:
        header = data.readline().split()
        missing = [name for name in columns if name not in header]
        if missing:
            raise RunError("%s: no column %s" % (path, ", ".join(missing)))
        index = [header.index(name) for name in columns]
        table = [[] for _ in columns]
        for number, line in enumerate(data, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise RunError("%s:%d: %d fields, expected %d" % (path, number, len(fields), len(header)))
            for column, position in zip(table, index):
                try:
                    value = float(fields[position])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise RunError("%s:%d: %s" % (path, number, fields[position]))
                column.append(value)
    if len(table[0]) < 2:
        raise RunError("%s: fewer than two points" % path)
    return table


def edge_samples(path, outputs=8, edges=16):
    """Each output's quiet value and its samples after each edge, as the ripple bench prints them."""
    runs = []
    with open(path) as log:
        for line in log:
            fields = line.split()
            if len(fields) < 3 or fields[1] != "=" or fields[0] not in ("quiet", "sample"):
                continue
            if not NUMBER.match(fields[2]):
                raise RunError("%s: %s = %s is not a number" % (path, fields[0], fields[2]))
            if fields[0] == "quiet":
                runs.append((float(fields[2]), []))
            elif not runs:
                raise RunError("%s: a sample before any quiet value" % path)
            else:
                runs[-1][1].append(float(fields[2]))
    if len(runs) != outputs or any(len(samples) != edges for _, samples in runs):
        raise RunError("%s: %d outputs with %s samples, expected %d with %d"
                       % (path, len(runs), [len(samples) for _, samples in runs], outputs, edges))
    return runs


def edge_deviations(quiet, samples):
    """Deviations in % after the rising and after the falling edges of the wave.

    The wave steps up from its mean first, so edge 0 is a half step and is left out;
    odd edges fall and even edges rise."""
    if not quiet > 0 or len(samples) < 3:
        raise RunError("no quiet value or too few edges")
    deviations = [(sample - quiet) / quiet * 100 for sample in samples]
    return deviations[2::2], deviations[1::2]


def group_deviations(values):
    """Each output's deviation from the mean of its group in %, sinks and sources apart."""
    if len(values) != len(OUTPUTS):
        raise RunError("%d currents, expected %d" % (len(values), len(OUTPUTS)))
    deviations = []
    for group in (values[:4], values[4:]):
        mean = sum(group) / len(group)
        deviations += [(value - mean) / mean * 100 for value in group]
    return deviations


def group_means(values):
    """The mean current of the sinks and of the sources."""
    if len(values) != len(OUTPUTS):
        raise RunError("%d currents, expected %d" % (len(values), len(OUTPUTS)))
    return [sum(values[:4]) / 4, sum(values[4:]) / 4]


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise RunError("no values")
    return max(values, key=abs)


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise RunError("a spread needs two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise RunError("a slope needs two or more pairs")
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise RunError("a slope needs two different abscissae")
    return sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread


def change_pct(xs, ys):
    """Change of ys from the lowest x to the highest, in % of the value at the lowest."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise RunError("a change needs two or more pairs")
    low = ys[xs.index(min(xs))]
    high = ys[xs.index(max(xs))]
    return (high - low) / low * 100

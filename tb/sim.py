#!/usr/bin/env python3
"""python3 tb/sim.py --top MODULE --figure NAME [--figure NAME ...] FILE.sv ..."""
import argparse
import re
import subprocess
import sys
import tempfile


def figures(text, names):
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    values = {}
    for name, printed in found.items():
        if len(printed) != 1:
            raise ValueError("%s printed %d times" % (name, len(printed)))
        if not re.fullmatch(r"\d+", printed[0]):
            raise ValueError("%s is not a count: %s" % (name, printed[0]))
        values[name] = int(printed[0])
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", required=True)
    parser.add_argument("--figure", action="append", required=True)
    parser.add_argument("sources", nargs="+")
    options = parser.parse_args()

    with tempfile.TemporaryDirectory() as work:
        image = work + "/bench.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", options.top, "-o", image] + options.sources,
                               capture_output=True, text=True)
        if build.returncode != 0:
            sys.stdout.write(build.stdout + build.stderr)
            print("error: %s does not compile" % options.top)
            return 1
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    sys.stderr.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print("error: %s stopped with status %d" % (options.top, run.returncode))
        return 1
    try:
        values = figures(run.stdout, options.figure)
    except ValueError as problem:
        print("error: %s: %s" % (options.top, problem))
        return 1
    for name in options.figure:
        print("%s = %d" % (name, values[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

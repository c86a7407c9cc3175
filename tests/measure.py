#!/usr/bin/env python3
"""python3 tests/measure.py CASE.sp ..."""
import re
import subprocess
import sys

from expect import PREFIX, expectation

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TOLERANCE = 1e-3


# a case says what it prints, in order ('* expect: NAME = V1 V2'), or that ngspice
# must stop it with an error ('* expect: error')
def expectations(path):
    figures, error = {}, False
    for line in open(path):
        if not line.startswith(PREFIX):
            continue
        found = expectation(path, line)
        if found is None:
            error = True
        else:
            figures[found[0]] = found[1]
    if not figures and not error:
        raise ValueError("%s: no expectation" % path)
    return figures, error


def run(path):
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=120)
    printed, errors = {}, []
    for line in (result.stdout + result.stderr).splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
        elif line.lower().startswith("error"):
            errors.append(line)
    return printed, errors


def close(got, want):
    try:
        value = float(got)
    except ValueError:
        return False
    return abs(value - want) <= TOLERANCE * max(1.0, abs(want))


def check(path):
    figures, error = expectations(path)
    printed, errors = run(path)
    if error:
        return (True, "stopped: %s" % errors[0]) if errors else (False, "no ngspice error")
    if errors:
        return False, errors[0]
    for name, want in figures.items():
        got = printed.get(name, [])
        if len(got) != len(want) or not all(close(g, w) for g, w in zip(got, want)):
            return False, "%s printed %s, expected %s" % (name, " ".join(got) or "nothing", " ".join("%g" % w for w in want))
    return True, "as expected"


if __name__ == "__main__":
    failed = 0
    for path in sys.argv[1:]:
        try:
            ok, why = check(path)
        except (OSError, ValueError, subprocess.TimeoutExpired) as problem:
            ok, why = False, str(problem)
        failed += not ok
        print("%s  %s: %s" % ("PASS" if ok else "FAIL", path, why))
    sys.exit(1 if failed else 0)

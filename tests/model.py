#!/usr/bin/env python3
"""python3 tests/model.py CASE.txt ..."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import extract  # noqa: E402
from expect import PREFIX, expectation  # noqa: E402

TOLERANCE = 1e-3


# a case names its stage ('* stage: core'), says what comes out ('* expect: NAME = V1 V2')
# or that the stage must refuse its input ('* expect: error'), and holds its inputs in
# sections that start with '== NAME'
def read_case(path):
    stage, expected, error, sections, current = None, {}, False, {}, None
    for line in open(path):
        if line.startswith("* stage:"):
            stage = line[len("* stage:"):].strip()
        elif line.startswith(PREFIX):
            found = expectation(path, line)
            if found is None:
                error = True
            else:
                expected[found[0]] = found[1]
        elif line.startswith("== "):
            current = line[3:].strip()
            sections[current] = ""
        elif current is not None:
            sections[current] += line
    if stage is None or (not expected and not error):
        raise ValueError("%s: no stage or no expectation" % path)
    return stage, expected, error, sections


def results(stage, sections):
    if stage == "core":
        parameters, residual = extract.fit_core(sections["core"])
        return dict({k: [v] for k, v in parameters.items()}, residual_pct=[residual])
    if stage == "sense":
        return {k: [v] for k, v in extract.fit_sense(sections["sense"]).items()}
    if stage == "gains":
        return {k: [v] for k, v in extract.fit_gains(sections["core"], sections["mirrors"]).items()}
    if stage == "startup":
        parameters, supply_settle_us = extract.fit_startup(sections["startup"])
        return dict({k: [v] for k, v in parameters.items()}, supply_settle_us=[supply_settle_us])
    if stage == "ref_ok_timing":
        given = {name: values[0][0] for name, values in extract.figures(
            sections["parameters"], ["current", "threshold"]).items()}
        fitted = extract.fit_ref_ok_timing(sections["ref_ok"], given["current"], given["threshold"])
        return {k: [v] for k, v in fitted.items()}
    if stage == "ref_ok_range":
        delays = extract.ref_ok_range(sections["ref_ok"])
        return {"delays": [delays[ohm] for ohm in sorted(delays)]}
    if stage == "ref_ok_delay_error":
        found = extract.delay_errors(sections["model"], sections["transistors"])
        return {"rise_error_us": [found["enable"], found["release"]], "fall_error_us": [found["short"], found["open"]]}
    if stage == "params":
        parameters = extract.read_params(sections["params"])
        return {"values": [parameters[name] for name in extract.PARAMETERS]}
    if stage == "defaults":
        fitted = extract.read_params(sections["fitted"])
        stale = extract.defaults_differences(fitted, extract.read_params(sections["recorded"]))
        return {"differences": [len(stale)], "first": [extract.PARAMETERS.index(stale[0]) if stale else -1]}
    if stage == "low_supply":
        parameters, residual = extract.fit_low_supply(sections["outputs"])
        return dict({k: [v] for k, v in parameters.items()}, residual_pct=[residual])
    if stage == "reference":
        parameters, residual = extract.fit_reference(sections["outputs"])
        return dict({k: [v] for k, v in parameters.items()}, residual_pct=[residual])
    if stage == "ref_check":
        given = {name: values[0][0] for name, values in extract.figures(
            sections["parameters"], ["I_CORE", "SUPPLY_COEF", "TEMP_COEF", "TEMP_COEF2", "SUPPLY_TEMP_COEF",
                                     "R_REF_NOM", "RREF_EXP", "RREF_OPEN_SNK", "RREF_SHORT_SNK",
                                     "supply", "celsius"]).items()}
        check, edges = extract.fit_ref_check(sections["outputs"], given, given["supply"], given["celsius"])
        return dict({k: [v] for k, v in check.items()}, edges=list(edges))
    if stage == "ref_ok_points":
        points = extract.ref_ok_points(sections["outputs"])
        return {"levels": [points[ohm] for ohm in sorted(points)]}
    if stage == "error":
        return {"iout_error_pct": extract.errors(sections["model"], sections["transistors"])}
    raise ValueError("unknown stage %s" % stage)


def close(got, want):
    return abs(got - want) <= TOLERANCE * abs(want) + 1e-12


def check(path):
    stage, expected, error, sections = read_case(path)
    try:
        got = results(stage, sections)
    except extract.BenchError as problem:
        return (True, "refused: %s" % problem) if error else (False, "refused: %s" % problem)
    if error:
        return False, "accepted an input that it must refuse"
    for name, want in expected.items():
        values = got.get(name, [])
        if len(values) != len(want) or not all(close(g, w) for g, w in zip(values, want)):
            return False, "%s gave %s, expected %s" % (
                name, " ".join("%.6g" % v for v in values) or "nothing", " ".join("%g" % w for w in want))
    return True, "as expected"


if __name__ == "__main__":
    failed = 0
    for path in sys.argv[1:]:
        try:
            ok, why = check(path)
        except (OSError, ValueError, KeyError) as problem:
            ok, why = False, "%s: %s" % (type(problem).__name__, problem)
        failed += not ok
        print("%s  %s: %s" % ("PASS" if ok else "FAIL", path, why))
    sys.exit(1 if failed else 0)

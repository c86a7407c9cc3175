#!/usr/bin/env python3
"""python3 tests/cases/flow/make_cases.py tests/cases/flow"""
import os
import sys

HEADER = "# written by tests/cases/flow/make_cases.py\n"

def path(corner, kind, slack, group):
    state = "MET" if slack >= 0 else "VIOLATED"
    delay = "max" if kind == "setup" else "min"
    return f"""Startpoint: test_sel[0] (input port clocked by clk)
Endpoint: select_sync[0]$_DFF_PN0_ ({group})
Path Group: {'clk' if group.startswith('rising') else 'asynchronous'}
Path Type: {delay}
Corner: {corner}

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.580   20.580 v input external delay
   0.000   22.184 v select_sync[0]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)
           22.184   data arrival time
-----------------------------------------------------------
{slack:12.3f}   slack ({state})

"""

def report(values, label=None, mislabel=None, nopaths=None, cut=None):
    text = ""
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            text += f"== corner {corner} {kind}\n"
            if nopaths == (corner, kind):
                text += "No paths found.\n\n"
                continue
            for slack, group in zip(values[(corner, kind)], ("recovery check", "rising edge-triggered flip-flop")):
                named = mislabel[1] if mislabel and mislabel[0] == (corner, kind) else corner
                text += path(named, kind, slack, group)
    text += "== end\n"
    if cut:
        text = text[:text.index(cut)]
    return text

known = {("slow", "setup"): (78.609, 12.345), ("slow", "hold"): (-0.021, 0.309),
         ("fast", "setup"): (30.5, 84.25), ("fast", "hold"): (0.25, 0.731)}
swapped = {("slow", k): v for (c, k), v in known.items() if c == "fast"}
swapped.update({("fast", k): v for (c, k), v in known.items() if c == "slow"})

route_two_runs = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 164.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 55.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 1 antenna violations.
[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0198] Complete detail routing.
Total wire length = 7622 um.
"""
route_clean = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 7622 um.
"""
route_cut = route_two_runs[:route_two_runs.index("[INFO DRT-0199]   Number of violations = 1.")] + "[INFO DRT-0199]   Number of violations = 1.\n"

def expected(route, values):
    lines = [f"route_violations = {route}"]
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            lines.append(f"{kind}_slack_{corner}_ns = {min(values[(corner, kind)]):.3f}")
    return "\n".join(lines) + "\n"

cases = {
    "known": (route_two_runs, report(known), expected(1, known)),
    "swapped": (route_clean, report(swapped), expected(0, swapped)),
    "route_truncated": (route_cut, report(known), "error\n"),
    "report_truncated": (route_clean, report(known, cut="== corner fast hold"), "error\n"),
    "route_missing": (None, report(known), "error\n"),
    "report_missing": (route_clean, None, "error\n"),
    "no_paths": (route_clean, report(known, nopaths=("fast", "hold")), "error\n"),
    "mislabelled": (route_clean, report(known, mislabel=(("slow", "hold"), "fast")), "error\n"),
}
root = sys.argv[1]
for name, (route, corners, want) in cases.items():
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)
    if route is not None:
        open(os.path.join(folder, "route.log"), "w").write(HEADER + route)
    if corners is not None:
        open(os.path.join(folder, "corners.rpt"), "w").write(HEADER + corners)
    open(os.path.join(folder, "expected"), "w").write(HEADER + want)

#!/usr/bin/env python3
"""python3 tests/defaults.py: the model's defaults against the model bench's fit at tt"""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

RECORDED = "model/megmira_model_tt.params"


def compiled_defaults(work):
    """every parameter of megmira_model as an instance without overrides has it, from Icarus"""
    bench = Path(work) / "defaults.sv"
    lines = ["module defaults;", "  megmira_model model ();", "  initial begin"]
    lines += ['    $display("%s = %%.10g", model.%s);' % (name, name) for name in extract.PARAMETERS]
    lines += ["  end", "endmodule"]
    bench.write_text("\n".join(lines) + "\n")
    image = Path(work) / "defaults.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-s", "defaults", "-o", str(image),
                            str(bench), str(ROOT / "model/megmira_model.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise extract.BenchError("defaults bench does not compile: %s" % (build.stdout + build.stderr).strip())
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if run.returncode != 0:
        raise extract.BenchError("defaults bench stopped: %s" % (run.stdout + run.stderr).strip())
    return extract.read_params("\n".join(line for line in run.stdout.splitlines() if " = " in line))


def differs(fitted, recorded):
    """True when the comparison finds a difference or refuses its input"""
    try:
        return bool(extract.defaults_differences(fitted, extract.read_params(recorded)))
    except extract.BenchError:
        return True


def main():
    results = []
    recorded_text = (ROOT / RECORDED).read_text()
    recorded = extract.read_params(recorded_text)

    generated = extract.defaults_text(recorded, RECORDED)
    results.append(("model/megmira_model_defaults.svh is extract.py --defaults %s" % RECORDED,
                    generated == extract.DEFAULTS.read_text()))

    with tempfile.TemporaryDirectory() as work:
        compiled = compiled_defaults(work)
    results.append(("the model's defaults equal the fit at tt",
                    not extract.defaults_differences(compiled, recorded)))

    # the same comparison must see a default that differs from the fit
    names = extract.PARAMETERS
    lines = recorded_text.splitlines()
    one_off = "\n".join("%s = %.10g" % (name, recorded[name] * (1.0001 if name == "REF_OK_RISE_TAU" else 1))
                        for name in names)
    exchanged = dict(recorded, T_REF_OK_UNDER=recorded["T_REF_OK_OVER"], T_REF_OK_OVER=recorded["T_REF_OK_UNDER"])
    halved = {name: value / 2 for name, value in recorded.items()}
    cases = [
        ("a default 1e-4 above the fit", one_off),
        ("the two fall delays exchanged", "\n".join("%s = %.10g" % (name, exchanged[name]) for name in names)),
        ("every default half the fit", "\n".join("%s = %.10g" % (name, halved[name]) for name in names)),
        ("a parameter missing from the fit", "\n".join(line for line in lines if not line.startswith("I_REF_HIGH "))),
        ("an unreadable value in the fit", recorded_text.replace("T_START = ", "T_START = x", 1)),
    ]
    for what, text in cases:
        results.append(("the comparison fails with %s" % what, differs(compiled, text)))

    for what, ok in results:
        print("%s  %s" % ("PASS" if ok else "FAIL", what))
    return 0 if all(ok for _, ok in results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (extract.BenchError, OSError) as problem:
        print("FAIL  %s" % problem)
        sys.exit(1)

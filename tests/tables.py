#!/usr/bin/env python3
"""python3 tests/tables.py: the document tables on a small run with a known answer"""
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASE = HERE / "cases" / "tables"
failures = 0


def check(name, condition):
    global failures
    print("%s  %s" % ("PASS" if condition else "FAIL", name))
    failures += not condition


def tables(mode, root, build):
    return subprocess.run([sys.executable, str(HERE.parent / "doc" / "tables.py"), mode,
                           "--root", str(root), "--build", str(build)], capture_output=True, text=True)


with tempfile.TemporaryDirectory() as folder:
    root, build = Path(folder) / "root", Path(folder) / "build"
    shutil.copytree(CASE / "root", root)
    shutil.copytree(CASE / "run", build)

    # a fresh document differs from the run, then equals it once written
    check("an empty table differs from the run", tables("check", root, build).returncode == 1)
    check("tables written", tables("write", root, build).returncode == 0)
    check("written tables equal the run", tables("check", root, build).returncode == 0)

    readme = (root / "README.md").read_text()
    rows = [line for line in readme.splitlines() if line.startswith("| ")]
    check("one line a row, the macro first",
          len(rows) == 5 and rows[1].startswith("| megmira | main ") and rows[4].startswith("| ripple_only | mismatch "))
    check("a corner's values as least to greatest, in either order of the file",
          "| 19.99 to 20.03 | 18.66 | 24.02 |" in rows[1])
    check("limits with unit, stretch and samples",
          "| 15 to 30 uA |" in rows[1] and "| at least 20 MOhm (stretch) |" in rows[2]
          and "| at most 4 %, 50 samples |" in rows[4])
    check("a value taken at a temperature stays in its corner", "|  | 67.57 |  |" in rows[2])
    check("view and status from the run", rows[1].endswith("| configured | met |") and rows[4].endswith("| layout | missed |")
          and rows[2].endswith("| met (stretch) |"))
    review = (root / "doc" / "design_review.rst").read_text()
    check("rst list-table with empty cells", ".. list-table::" in review and "     - .." in review)

    # a value that moves by one in the fourth digit is a difference
    values = build / "megmira" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("18.66", "18.67"))
    check("a changed value fails the check", tables("check", root, build).returncode == 1)

    # missing and garbled inputs
    values.write_text(values.read_text().replace("row,where", "row,place"))
    check("garbled values refused", tables("check", root, build).returncode == 1)
    values.unlink()
    check("missing values refused", tables("check", root, build).returncode == 1)
    shutil.copytree(CASE / "run", build, dirs_exist_ok=True)
    (build / "ripple_only" / "spec" / "table.md").unlink()
    check("missing table of signoff refused", tables("check", root, build).returncode == 1)
    shutil.copytree(CASE / "run", build, dirs_exist_ok=True)
    (root / "README.md").write_text(readme.replace("<!-- end of results -->\n", ""))
    check("a document without its end marker refused", tables("check", root, build).returncode == 1)

sys.exit(1 if failures else 0)

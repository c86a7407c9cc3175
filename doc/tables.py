#!/usr/bin/env python3
"""python3 doc/tables.py write|check [--build DIR] [--root DIR]: the results tables of the
README, the datasheet and the design review, from the values and table of the run in build/signoff"""
import argparse
import csv
import difflib
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# each document keeps its table between two marker lines, which this script rewrites
DOCUMENTS = {
    "README.md": ("<!-- results: written by doc/tables.py from the run's values -->",
                  "<!-- end of results -->", "markdown"),
    "doc/datasheet.rst": (".. results: written by doc/tables.py from the run's values",
                          ".. end of results", "rst"),
    "doc/design_review.rst": (".. results: written by doc/tables.py from the run's values",
                              ".. end of results", "rst"),
}

def load_config(path, root):
    """A configuration with its includes, as lists of corners and rows in file order."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(root / include, root)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def configurations(root):
    found = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    # the whole macro first, then the others by name
    return sorted(found, key=lambda path: (path.stem != "megmira", path.stem))


def number(value):
    text = "%.4g" % value
    return text.replace("e-0", "e-").replace("e+0", "e")


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = "%s to %s%s" % (number(row["min"]), number(row["max"]), unit)
    elif "min" in row:
        text = "at least %s%s" % (number(row["min"]), unit)
    elif "max" in row:
        text = "at most %s%s" % (number(row["max"]), unit)
    else:
        raise ValueError("row %s has no limit" % row["name"])
    if row.get("samples"):
        text += ", %d samples" % row["samples"]
    if row.get("stretch"):
        text += " (stretch)"
    return text


def read_values(folder):
    """Values by row and corner, and the netlist labels of each row, from values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    values, labels = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError("%s: unexpected columns %s" % (path, reader.fieldnames))
        for record in reader:
            corner = re.split(r"[\s,]+", record["where"].strip())[0]
            if not corner:
                raise ValueError("%s: a value of %s has no corner" % (path, record["row"]))
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            labels.setdefault(record["row"], set()).add(record["netlist"].strip())
    return values, labels


def read_status(folder):
    """Each row's about text and status as signoff's own table prints them, in its order."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise ValueError("%s is missing" % path)
    status = []
    for line in path.read_text().splitlines():
        cells = [text.strip() for text in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "---"):
            continue
        status.append((cells[0], cells[7]))
    if not status:
        raise ValueError("%s has no rows" % path)
    return status


def cell(numbers):
    if not numbers:
        return ""
    low, high = min(numbers), max(numbers)
    return number(low) if number(low) == number(high) else "%s to %s" % (number(low), number(high))


def table_rows(root, build):
    """One entry a row: configuration, row, limit, value per corner, view and status."""
    entries = []
    for path in configurations(root):
        corners, rows = load_config(path, root)
        folder = build / path.stem
        values, labels = read_values(folder)
        status = read_status(folder)
        if len(status) != len(rows):
            raise ValueError("%s: signoff's table has %d rows, the configuration %d" % (path.stem, len(status), len(rows)))
        for row, (about, verdict) in zip(rows, status):
            name = row["name"]
            if about != row.get("about", name):
                raise ValueError("%s: row %s stands elsewhere in signoff's table" % (path.stem, name))
            found = values.get(name, {})
            entries.append({
                "configuration": path.stem,
                "row": name,
                "limit": limit_text(row),
                "corners": {corner: cell(found.get(corner, [])) for corner in ("tt", "ss", "ff")},
                "view": ", ".join(sorted(labels.get(name, []))) or "none",
                "status": verdict,
            })
            unknown = set(found) - {"tt", "ss", "ff"}
            if unknown:
                raise ValueError("%s: row %s has values at %s" % (path.stem, name, ", ".join(sorted(unknown))))
    return entries


HEADER = ["Configuration", "Row", "Limit", "tt", "ss", "ff", "View", "Status"]


def columns(entry):
    return [entry["configuration"], entry["row"], entry["limit"], entry["corners"]["tt"],
            entry["corners"]["ss"], entry["corners"]["ff"], entry["view"], entry["status"]]


def markdown(entries):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(columns(entry)) + " |" for entry in entries]
    return lines


def rst(entries):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + [columns(entry) for entry in entries]:
        lines.append("   * - " + (row[0] or ".."))
        lines += ["     - " + (text or "..") for text in row[1:]]
    return lines


def rewrite(text, begin, end, body):
    lines = text.split("\n")
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise ValueError("markers %r and %r must stand once each" % (begin, end))
    first, last = lines.index(begin), lines.index(end)
    if last < first:
        raise ValueError("marker %r stands before %r" % (end, begin))
    return "\n".join(lines[:first + 1] + [""] + body + [""] + lines[last:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["write", "check"])
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--build", type=Path)
    arguments = parser.parse_args()
    root = arguments.root
    build = arguments.build or root / "build" / "signoff"
    try:
        entries = table_rows(root, build)
    except (ValueError, KeyError, OSError) as error:
        print("tables: %s" % error)
        return 1
    failed = 0
    for name, (begin, end, style) in DOCUMENTS.items():
        path = root / name
        text = path.read_text()
        try:
            new = rewrite(text, begin, end, markdown(entries) if style == "markdown" else rst(entries))
        except ValueError as error:
            print("tables: %s: %s" % (name, error))
            failed += 1
            continue
        if arguments.mode == "write":
            path.write_text(new)
        elif new != text:
            failed += 1
            print("tables: %s differs from this run's values" % name)
            sys.stdout.writelines(difflib.unified_diff(text.splitlines(True), new.splitlines(True), name, "this run"))
    if not failed:
        print("tables: %d rows, %s" % (len(entries), "written" if arguments.mode == "write" else "every table equals this run"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

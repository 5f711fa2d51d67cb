#!/usr/bin/env python3
"""Characteristics table of the datasheet from a whole sign-off run"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMIT_FILES = [ROOT / "signoff" / "sousplit.limits.toml", ROOT / "signoff" / "sousplit_core.limits.toml",
               ROOT / "signoff" / "sousplit.toml", ROOT / "signoff" / "sousplit_core.toml"]
RECORD = ROOT / "doc" / "characteristics.md"


def rows():
    """Every row of both configurations: name to (about, min, max, unit)."""
    found = {}
    for path in LIMIT_FILES:
        with open(path, "rb") as file:
            for row in tomllib.load(file).get("spec", []):
                found[row["name"]] = (row.get("about", row["name"]), row.get("min"), row.get("max"), row.get("unit", ""))
    return found


def read_values(paths):
    """Each row's values by where they were taken; an unparsed value is an error."""
    values = {}
    for path in paths:
        with open(path, newline="") as file:
            for line in csv.DictReader(file):
                try:
                    number = float(line["value"])
                except ValueError:
                    sys.exit(f"error: {path}: {line['row']} at {line['where']} is {line['value']!r}, no number")
                values.setdefault(line["row"], []).append((line["where"], number, line["netlist"]))
    return values


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def main(paths):
    if not paths:
        sys.exit("usage: characteristics.py VALUES.csv [VALUES.csv ...]")
    known = rows()
    values = read_values(paths)
    lines = [
        "# Characteristics",
        "",
        "Made by `make characteristics` (scripts/characteristics.py) from the values.csv of whole sign-off runs",
        "of signoff/sousplit.toml and signoff/sousplit_core.toml (" + ", ".join(str(Path(p)) for p in paths) + ").",
        "Each row gives the least and greatest value over every corner and mismatch sample that the run",
        "judged, and the typical value at tt (at the corner's own supply where a row reads several).",
        "The core is its extracted layout, with capacitance only in the whole circuit's run and with wire resistance in",
        "the core's own run (core_startup, enable_step, the whole circuit's startup_rc rows and the rows read from its",
        "netlist); the other blocks are schematics; rows of the model bench are model figures. A row with no figure had",
        "a run that gave none, and signoff/pending says why.",
        "",
        "| Row | Parameter | Limit | Least | Typical (tt) | Greatest | Unit | Runs |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, (about, low, high, unit) in known.items():
        taken = values.get(name)
        if not taken:
            lines.append(f"| {name} | {about} | {limit_text(low, high)} | no figure | | | {unit} | 0 |")
            continue
        numbers = [number for _, number, _ in taken]
        at_tt = sorted((len(where), number) for where, number, _ in taken if where.startswith("tt"))
        typical = [number for _, number in at_tt]
        typical_text = f"{typical[0]:.4g}" if typical else ""
        lines.append(f"| {name} | {about} | {limit_text(low, high)} | {min(numbers):.4g} | {typical_text} | "
                     f"{max(numbers):.4g} | {unit} | {len(numbers)} |")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)} from {len(paths)} files")


if __name__ == "__main__":
    main(sys.argv[1:])

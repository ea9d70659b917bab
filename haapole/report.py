# ------------------------------------------------------------------------
# report.py  results table from a sign-off run's values.csv
# ------------------------------------------------------------------------
"""Writes the Markdown results table of the README and the datasheet from
the values.csv that `signoff run` leaves, and the limits it was held to.

    python3 -m haapole.report VALUES_CSV RUN_NAME > doc/results.md
"""

import csv
import sys
import tomllib

LIMITS = ("signoff/haapole.limits.toml", "signoff/haapole.toml")
SOURCES = {"schematic": "schematic", "extracted": "extracted layout", "layout": "extracted layout", "model": "model"}


def limits(paths=LIMITS):
    """Row name to (figure, min, max, stretch, unit) from the limits and the project's rows."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"), bool(spec.get("stretch")), spec.get("unit", ""))
    return rows


def bound_text(low, high):
    return " and ".join(part for part in (
        f"at least {low:g}" if low is not None else "",
        f"at most {high:g}" if high is not None else "") if part)


def met(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def table(values_path, run, paths=LIMITS):
    bounds = limits(paths)
    lines = [
        f"Figures of {run}. Each line gives one row of the specification at one corner,",
        "its value or the range over that corner's samples, and the netlist it was simulated on.",
        "",
        "| Row | Figure | Value | Limit | Corner | From | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    with open(values_path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise ValueError(f"{values_path}: no rows")
    groups = {}
    for record in records:
        if record["row"] not in bounds:
            raise ValueError(f"{values_path}: unknown row {record['row']}")
        corner = record["where"].split(" sample ")[0]
        groups.setdefault((record["row"], corner), []).append(record)
    for (row, corner), group in groups.items():
        figure, low, high, stretch, unit = bounds[row]
        values = [float(record["value"]) for record in group]
        unit = group[0]["unit"] or unit
        if len(values) == 1:
            shown = f"{values[0]:.4g} {unit}"
        else:
            shown = f"{min(values):.4g} to {max(values):.4g} {unit} ({len(values)} samples)"
        status = ("met" if all(met(value, low, high) for value in values) else "not met") + (" (stretch)" if stretch else "")
        source = SOURCES.get(group[0]["netlist"], group[0]["netlist"])
        lines.append(f"| {row} | {figure} | {shown.strip()} | {bound_text(low, high)} | {corner} | {source} | {status} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m haapole.report VALUES_CSV RUN_NAME")
    sys.stdout.write(table(sys.argv[1], sys.argv[2]))

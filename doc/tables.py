#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = {"locked": ROOT / "signoff/eupax.limits.toml", "column": ROOT / "signoff/eupax.toml",
                  "crossings": ROOT / "signoff/crossings.toml"}
WHERE = re.compile(r"^(\w+)(?: sample (\d+))?$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")
STRETCH = re.compile(r"^stretch row (\w+), (met|missed)\b")
SPICE_ONLY = re.compile(r"^([\w, ]+): simulated from the SPICE netlist")
HEADER = ("row", "where", "value", "unit", "netlist")
NOT_MEASURED = "not measured"
NOT_REQUIRED = "not required"


class RunError(Exception):
    pass


# CONFIGURATIONS

def load(path):
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} is missing")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def drawn(configuration, spice_only):
    """True when the run simulated every drawn block of the configuration as extracted."""
    layouts = {cell["name"] for cell in configuration.get("cell", []) if "layout" in cell}
    return bool(layouts) and not layouts & spice_only


def corner_names(*configurations):
    names = [corner["name"] for configuration in configurations for corner in configuration.get("corner", [])]
    if not names:
        raise RunError("no corner is configured")
    return names


# RUN

def read_values(path):
    """{row: {corner: [values]}} and {row: {netlists}} of a values.csv; every value must be a finite number."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} is missing")
    values, netlists = {}, {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != HEADER:
            raise RunError(f"{path} does not start with the header {','.join(HEADER)}")
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise RunError(f"line {number} of {path} does not have {len(HEADER)} fields")
            where = WHERE.match(record["where"].strip())
            if not where:
                raise RunError(f"line {number} of {path}: where {record['where']!r} is no corner")
            try:
                value = float(record["value"])
            except ValueError:
                raise RunError(f"line {number} of {path}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"line {number} of {path}: the value is {value}")
            row = record["row"].strip()
            values.setdefault(row, {}).setdefault(where[1], []).append(value)
            netlists.setdefault(row, set()).add(record["netlist"].strip())
    return values, netlists


def read_report(path):
    """The run's verdict, the status of each row of its spec check, and the cells it simulated from
    their SPICE netlists."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path} is not a finished signoff report: {error}") from None
    status, spice_only = {}, set()
    for item in spec.get("items", []):
        if item.get("status") == "pass":
            status[item.get("name")] = "met"
        elif item.get("status") == "fail":
            status[item.get("name")] = "pending" if item.get("pending") else "missed"
        else:
            raise RunError(f"{path} gives the row {item.get('name')} the status {item.get('status')!r}")
    for note in spec.get("notes", []):
        stretch = STRETCH.match(note)
        if stretch:
            status[stretch[1]] = f"stretch, {stretch[2]}"
        listed = SPICE_ONLY.match(note)
        if listed:
            spice_only |= {name.strip() for name in listed[1].split(",")}
    return verdict, status, spice_only


# FIGURES

def worst(values, row):
    """The value with the least margin to the row's limit."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise RunError(f"row {row['name']} has no limit")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def number(value):
    return f"{value:#.3g}".rstrip(".")


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        raise RunError(f"row {row['name']} has no limit")
    return text + (" (stretch)" if row.get("stretch") else "")


def netlist(row, netlists, configuration_drawn):
    """signoff calls a run with the DAC schematic beside extracted blocks "schematic", and one whose
    blocks are all drawn (a block alone) "configured"."""
    figure = row["figure"]
    if figure.startswith("model."):
        return "model"
    if figure.startswith("logic."):
        return "RTL"
    if figure.startswith("flow."):
        return "flow"
    if not configuration_drawn:
        return "schematic"
    labels = netlists.get(row["name"], set())
    if labels == {"configured"}:
        return "extracted"
    return "extracted core"


def label(row, values):
    counts = sorted({len(found) for found in values.get(row["name"], {}).values()})
    name = f"``{row['name']}``"
    if row.get("samples") and counts:
        samples = f"{counts[0]}" if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"
        return f"{name}, worst of {samples} samples"
    return name


def cell(row, values, corner, corners):
    found = values.get(row["name"], {}).get(corner)
    if found:
        return number(worst(found, row))
    if corner not in row.get("corners", corners):
        return NOT_REQUIRED
    return NOT_MEASURED


def status(row, statuses):
    if row["name"] not in statuses:
        raise RunError(f"row {row['name']} is not in the run's report")
    return statuses[row["name"]]


# TABLES

def simple_table(title, heads, lines):
    widths = [max(len(text) for text in column) for column in zip(heads, *lines)]
    rule = "   " + "  ".join("=" * width for width in widths)

    def joined(texts):
        return "   " + "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    body = [f".. table:: {title}", "", rule, joined(heads), rule]
    body += [joined(texts) for texts in lines]
    return "\n".join(body + [rule, ""])


def corner_table(title, rows, run, corners, configuration_drawn):
    values, netlists, statuses = run
    lines = []
    for row in rows:
        lines.append([label(row, values), limit(row)]
                     + [cell(row, values, corner, corners) for corner in corners]
                     + [netlist(row, netlists, configuration_drawn), status(row, statuses)])
    return simple_table(title, ["Row", "Limit", *corners, "Netlist", "Status"], lines)


def crossing_table(title, rows, run, corners, configuration_drawn):
    values, netlists, statuses = run
    lines = []
    for row in rows:
        for corner in row.get("corners", corners):
            lines.append([label(row, values), limit(row), corner, cell(row, values, corner, corners),
                          netlist(row, netlists, configuration_drawn), status(row, statuses)])
    return simple_table(title, ["Row", "Limit", "Corner", "Value", "Netlist", "Status"], lines)


def tables(run, commit, locked=CONFIGURATIONS["locked"], column=CONFIGURATIONS["column"],
           crossings=CONFIGURATIONS["crossings"]):
    run = Path(run)
    if not COMMIT.match(commit):
        raise RunError(f"{commit!r} is not a commit")
    locked, column, crossings = load(locked), load(column), load(crossings)

    values, netlists = read_values(run / "eupax/spec/values.csv")
    verdict, statuses, spice_only = read_report(run / "eupax/report.json")
    column_run = (values, netlists, statuses)
    values, netlists = read_values(run / "crossings/spec/values.csv")
    crossing_verdict, statuses, crossing_spice_only = read_report(run / "crossings/report.json")
    crossing_run = (values, netlists, statuses)

    corners = corner_names(locked, column)
    column_drawn = drawn(column, spice_only)
    sections = [
        f"Generated by doc/tables.py from the signoff run of commit {commit} "
        f"(eupax {verdict}, crossings {crossing_verdict}).",
        "",
        corner_table("Rows of the specification", locked.get("spec", []), column_run, corners, column_drawn),
        corner_table("Design-review rows", column.get("spec", []), column_run, corners, column_drawn),
        crossing_table("Crossings of the specification's ranges", crossings.get("spec", []), crossing_run,
                       corner_names(crossings), drawn(crossings, crossing_spice_only)),
    ]
    return "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description="result tables of a finished signoff run, as reStructuredText")
    parser.add_argument("run", help="the run's signoff folder, holding eupax/ and crossings/")
    parser.add_argument("--commit", required=True, help="the commit that the run was made from")
    args = parser.parse_args(argv)
    try:
        print(tables(args.run, args.commit), end="")
    except RunError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import figures

# Magic's sky130A rules give metal4 over metal3 84.03 aF/um2, and count it inside capm too, beside
# the kit's MIM device, which already holds that capacitance. Only this area term is taken out:
# the edge term that Magic adds on top is left in, and so is real wiring between the plates.
PLATE_AF_PER_UM2 = {"sky130_fd_pr__cap_mim_m3_1": 84.03}
LEAST_SHARE = 0.9  # a plate pair holding less of its plate term than this is not the double count
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class PlatesFailed(Exception):
    pass


def spice_number(text):
    match = VALUE.match(text.strip())
    if not match:
        raise PlatesFailed(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


@dataclass
class Pair:
    scope: str  # subcircuit, or "" at the top level
    plates: tuple  # top and bottom node as the first MIM names them
    mims: list = field(default_factory=list)  # (device, w, l, multiplier)
    capacitors: list = field(default_factory=list)  # statement indices
    between_f: float = 0.0
    af_per_um2: float = 0.0

    @property
    def plate_term_f(self):
        return sum(w * l * multiplier for _, w, l, multiplier in self.mims) * self.af_per_um2 * 1e-18

    @property
    def removed_f(self):
        return min(self.between_f, self.plate_term_f)

    @property
    def count(self):
        return sum(multiplier for *_, multiplier in self.mims)


# NETLIST

def statements(text):
    """Logical lines of a SPICE file as (first physical line, last physical line, joined text)."""
    lines = text.split("\n")
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + " " + line[1:])
        else:
            found.append((index, index, line))
    return lines, found


def parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
    return values


def find_pairs(text):
    """Each MIM plate pair of the netlist with its devices and the capacitors between its plates."""
    _, found = statements(text)
    pairs = {}
    capacitors = []
    scope = ""
    for index, (_, _, line) in enumerate(found):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            scope = tokens[1]
        elif head == ".ends":
            scope = ""
        elif head.startswith("x"):
            models = [position for position, token in enumerate(tokens) if token.lower() in PLATE_AF_PER_UM2]
            if not models:
                if any("cap_mim" in token.lower() for token in tokens):
                    raise PlatesFailed(f"{tokens[0]} in {scope or 'the top level'} is a MIM of a model with no plate term here")
                continue
            model = models[0]
            nodes = tokens[1:model]
            if len(nodes) != 2:
                raise PlatesFailed(f"{tokens[0]} in {scope or 'the top level'} has {len(nodes)} nodes, not two plates")
            values = parameters(tokens[model + 1:])
            try:
                w, l = spice_number(values["w"]), spice_number(values["l"])
                multiplier = spice_number(values.get("m", "1"))
            except KeyError as missing:
                raise PlatesFailed(f"{tokens[0]} in {scope or 'the top level'} has no {missing.args[0]}") from None
            key = (scope, frozenset(nodes))
            if len(key[1]) != 2:
                raise PlatesFailed(f"{tokens[0]} in {scope or 'the top level'} has both plates on {nodes[0]}")
            pair = pairs.setdefault(key, Pair(scope, tuple(nodes), af_per_um2=PLATE_AF_PER_UM2[tokens[model].lower()]))
            pair.mims.append((tokens[0], w, l, multiplier))
        elif head.startswith("c"):
            if len(tokens) < 4:
                raise PlatesFailed(f"capacitor line {line.strip()!r} has no value")
            capacitors.append((index, scope, frozenset(tokens[1:3]), spice_number(tokens[3].split("=")[-1])))
    if not pairs:
        raise PlatesFailed("the netlist holds no MIM")
    for index, scope, nodes, value in capacitors:
        pair = pairs.get((scope, nodes))
        if pair is not None:
            pair.capacitors.append(index)
            pair.between_f += value
    for pair in pairs.values():
        where = pair.scope or "the top level"
        if not pair.capacitors:
            raise PlatesFailed(f"no capacitor between the plates {' and '.join(pair.plates)} in {where}")
        if pair.between_f < LEAST_SHARE * pair.plate_term_f:
            raise PlatesFailed(f"{pair.between_f * 1e15:.2f} fF between {' and '.join(pair.plates)} in {where} is "
                               f"under {LEAST_SHARE:.0%} of the plate term {pair.plate_term_f * 1e15:.2f} fF")
    return list(pairs.values())


def strip(text):
    """The netlist with each MIM's plate term taken out of the capacitance between its plates, and the pairs."""
    pairs = find_pairs(text)
    lines, found = statements(text)
    replaced = {}
    for pair in pairs:
        left = pair.between_f - pair.removed_f
        first, *others = pair.capacitors
        tokens = found[first][2].split()
        replaced[first] = f"{tokens[0]} {tokens[1]} {tokens[2]} {left:.6g}" if left > 0 else None
        for index in others:
            replaced[index] = None
    output = []
    for index, (start, end, _) in enumerate(found):
        if index in replaced:
            if replaced[index] is not None:
                output.append(replaced[index])
        else:
            output += lines[start:end + 1]
    return "\n".join(output), pairs


def pair_table(pairs):
    rows = [("Block", "Plates", "MIMs", "Plate term, fF", "Between plates, fF", "Removed, fF", "Left, fF", "Removed per MIM, fF")]
    for pair in pairs:
        sizes = sorted({f"{w:g} x {l:g}" for _, w, l, _ in pair.mims})
        rows.append((pair.scope or "top", " / ".join(pair.plates), f"{pair.count:g} of {', '.join(sizes)} um",
                     f"{pair.plate_term_f * 1e15:.2f}", f"{pair.between_f * 1e15:.2f}", f"{pair.removed_f * 1e15:.2f}",
                     f"{(pair.between_f - pair.removed_f) * 1e15:.2f}", f"{pair.removed_f / pair.count * 1e15:.2f}"))
    return rows


# RERUNS

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None

    def missed(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    @property
    def limit(self):
        bounds = []
        if self.low is not None:
            bounds.append(f"at least {self.low:g}")
        if self.high is not None:
            bounds.append(f"at most {self.high:g}")
        return ", ".join(bounds)


def configuration_rows(path, root=None):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    path = Path(path)
    root = Path(root) if root else path.parent.parent
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    rows = {}
    for name in [included] if isinstance(included, str) else included:
        rows.update(configuration_rows(root / name, root))
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if not figure:
            raise PlatesFailed(f"row {spec['name']} has no bench in its figure {spec['figure']}")
        rows[spec["name"]] = Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"))
    return rows


def spice_init(run):
    """The folder of signoff's .spiceinit for a run folder OUT/spec/BENCH/CORNER."""
    for folder in Path(run).resolve().parents:
        if (folder / "spice" / ".spiceinit").exists():
            return folder / "spice"
    raise PlatesFailed(f"no spice/.spiceinit above {run}")


def rerun(run, folder):
    """The run's own deck again in folder, on its netlist with the plate terms taken out; its log and pairs."""
    run, folder = Path(run), Path(folder)
    if not (run / "run.sp").exists() or not (run / "cells.spice").exists():
        raise PlatesFailed(f"{run} holds no run.sp and cells.spice")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(run, folder, ignore=shutil.ignore_patterns("run.log"))
    text, pairs = strip((run / "cells.spice").read_text())
    (folder / "cells.spice").write_text(text)
    log = folder / "run.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(run)))
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
    logged = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in logged or "aborted" in logged:
        raise PlatesFailed(f"ngspice failed in {log}")
    return log, pairs


def collect(runs, out, rows, corners, simulate=rerun):
    """{(row, corner): (extracted, plates removed)} and the pairs of each bench's netlist."""
    runs, out = Path(runs), Path(out)
    values, pairs = {}, {}
    for bench in dict.fromkeys(row.bench for row in rows):
        names = [row.figure for row in rows if row.bench == bench]
        for corner in corners:
            extracted = figures.read(runs / bench / corner / "run.log", names)
            log, pairs[bench] = simulate(runs / bench / corner, out / bench / corner)
            removed = figures.read(log, names)
            for row in rows:
                if row.bench == bench:
                    values[(row.name, corner)] = (extracted[row.figure], removed[row.figure])
    return values, pairs


# RECORD

def table_rst(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def document(values, pairs, rows, corners, commit):
    unique = {}
    for bench, found in pairs.items():
        for pair in found:
            unique.setdefault((pair.scope, frozenset(pair.plates)), pair)
    results = [("Row", "Limit", "Corner", "Extracted", "Plates removed", "Change")]
    misses = []
    for row in rows:
        for corner in corners:
            extracted, removed = values[(row.name, corner)]
            text = f"{removed:.4g}"
            if row.missed(removed):
                text = f"**{text}**"
                misses.append(f"{row.name} at {corner}")
            results.append((row.name, row.limit, corner, f"{extracted:.4g}", text, f"{removed - extracted:+.3g}"))
    text = ["MIM plate capacitance", "=====================", "",
            f"Generated by ``make mim-plates`` (``eupax/mim_plates.py``) from the runs of commit {commit}.",
            "Do not edit by hand.", "",
            "Magic's sky130 extraction counts the metal4 to metal3 plate capacitance of each MIM a second time,",
            "beside the kit's device. Each row below is run on the drawn blocks as extracted, and again from",
            "the same decks, corners and seeds on netlists in which the plate term",
            f"({PLATE_AF_PER_UM2['sky130_fd_pr__cap_mim_m3_1']:g} aF/um2 of MIM area) is taken out of the capacitance between the plates.",
            "What is left between the plates is Magic's edge term and the wiring of the two plate nets.", "",
            "Plate pairs", "-----------", "", table_rst(pair_table(unique.values())),
            "Rows", "----", "", table_rst(results)]
    if misses:
        text.append("Missed with the plates removed (in bold): " + "; ".join(misses) + ".")
    else:
        text.append("Every row holds at every corner with the plates removed.")
    return "\n".join(text) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="rows rerun with each MIM's doubled plate capacitance taken out")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("strip", help="take the plate terms out of one netlist")
    one.add_argument("netlist")
    one.add_argument("output")
    rows = commands.add_parser("rows", help="rerun rows of a signoff sim run and write the record")
    rows.add_argument("runs", help="the spec folder of the run, such as build/mim_plates/spec")
    rows.add_argument("out", help="folder for the reruns")
    rows.add_argument("record", help="the reStructuredText file to write")
    rows.add_argument("--config", default="signoff/eupax.toml")
    rows.add_argument("--rows", nargs="+", required=True)
    rows.add_argument("--corners", nargs="+", required=True)
    rows.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "strip":
            text, pairs = strip(Path(args.netlist).read_text())
            Path(args.output).write_text(text)
            for line in pair_table(pairs):
                print(" | ".join(line))
            return 0
        known = configuration_rows(args.config, Path.cwd())
        missing = [name for name in args.rows if name not in known]
        if missing:
            raise PlatesFailed(f"no row {', '.join(missing)} in {args.config}")
        chosen = [known[name] for name in args.rows]
        values, pairs = collect(args.runs, args.out, chosen, args.corners)
        text, misses = document(values, pairs, chosen, args.corners, args.commit)
    except (PlatesFailed, figures.MissingFigure, OSError, KeyError) as error:
        print(f"mim_plates: {error}")
        return 1
    Path(args.record).write_text(text)
    print(f"mim_plates: wrote {args.record}")
    if misses:
        print("mim_plates: missed with the plates removed: " + "; ".join(misses))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

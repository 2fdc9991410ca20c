import json
import math
import re
from pathlib import Path

from . import figures

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGES = Path("sky130hd") / "trim_logic" / "base"
AGREEMENT_NS = 0.01  # corner report against the flow's own worst slack
TAPS = 32
GATE_FF_PER_UM2 = 9.0  # kit pfet_01v8, W 2 um L 0.15 um, gate 0 V, channel 1.5 V, overlaps included (ngspice, tt)
WIRE_FF = 10.0  # route from the logic's pins to the DAC's switches


class FlowFailed(Exception):
    pass


def paths(work):
    """The corner report, final metrics and route metrics of a flow run in work."""
    work = Path(work)
    return (
        work / "reports" / STAGES / "6_finish_corners.rpt",
        work / "logs" / STAGES / "6_report.json",
        work / "logs" / STAGES / "5_2_route.json",
    )


def tap_load_ff(netlist):
    """Load on the logic's busiest tap pin: the gates of trim_taps that it drives, and the wire."""
    path = Path(netlist)
    if not path.exists():
        raise figures.MissingFigure(f"{path} is missing")
    text = re.sub(r"[ \t]\$.*", "", path.read_text().lower())
    text = re.sub(r"\n\+", " ", text)
    found = re.search(r"(?ms)^\.subckt\s+trim_taps\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise figures.MissingFigure(f"{path} has no subcircuit trim_taps")
    ports = found[1].split()
    taps = [f"tap_n{index}" for index in range(TAPS)]
    if missing := [tap for tap in taps if tap not in ports]:
        raise ValueError(f"trim_taps in {path} has no port {', '.join(missing)}")

    area = dict.fromkeys(taps, 0.0)
    for line in found[2].split("\n"):
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        nodes = words[1:model]
        driven = [tap for tap in taps if tap in nodes]
        if not driven:
            continue
        if not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", words[model]) or len(nodes) != 4 or nodes[1] not in taps:
            raise ValueError(f"{words[0]} takes {driven[0]} elsewhere than on a transistor's gate")
        try:
            sizes = dict(word.split("=", 1) for word in words[model + 1:])
            gate = float(sizes["w"]) * float(sizes["l"]) * float(sizes.get("m", 1))
        except (KeyError, ValueError):
            raise ValueError(f"{words[0]} in {path} has no plain w and l")
        area[nodes[1]] += gate

    if idle := [tap for tap in taps if area[tap] == 0]:
        raise ValueError(f"{', '.join(idle)} of trim_taps in {path} drive no gate")
    return max(area.values()) * GATE_FF_PER_UM2 + WIRE_FF


def metric(path, name):
    """One number from a metrics file of the flow."""
    path = Path(path)
    if not path.exists():
        raise figures.MissingFigure(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise figures.MissingFigure(f"{path} is not valid JSON ({error})")
    if not isinstance(metrics, dict) or name not in metrics:
        raise figures.MissingFigure(f"{name} is not in {path}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise figures.MissingFigure(f"{name} = {value!r} in {path} is not a number")
    return value


def read(corner_report, final_metrics, route_metrics):
    """Worst setup and hold slack of the slow and fast corners in ns, and the final route's DRC count."""
    names = [f"{check}_slack_{corner}" for check in CHECKS for corner in CORNERS]
    slack = figures.read(corner_report, names)
    found = {}
    for check in CHECKS:
        worst = min(slack[f"{check}_slack_{corner}"] for corner in CORNERS)
        flow_worst = metric(final_metrics, f"finish__timing__{check}__ws")
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise ValueError(f"{check} slack {worst} ns of the corners differs from the flow's {flow_worst} ns")
        found[f"{check}_slack_ns"] = worst

    violations = metric(route_metrics, "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise ValueError(f"{violations} route violations in {route_metrics} is not a count")
    found["route_violations"] = int(violations)
    return found

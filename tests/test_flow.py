import os
import subprocess
import sys
from pathlib import Path

import pytest

from eupax import figures, flow

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read(corners="corners.rpt", final="final.json", route="route.json"):
    return flow.read(CASES / corners, CASES / final, CASES / route)


def test_known_answer():
    assert read() == {"setup_slack_ns": 96.8998, "hold_slack_ns": 0.4833, "route_violations": 3}


def test_worst_corner_in_either_order():
    # setup is worst at slow and hold at fast in one case, the other way round in the other
    assert read() == read("corners_swapped.rpt")


def test_paths_follow_the_work_folder(tmp_path):
    corners, final, route = flow.paths(tmp_path)
    assert corners == tmp_path / "reports/sky130hd/trim_logic/base/6_finish_corners.rpt"
    assert final == tmp_path / "logs/sky130hd/trim_logic/base/6_report.json"
    assert route == tmp_path / "logs/sky130hd/trim_logic/base/5_2_route.json"


def test_tap_load_known():
    # tap_n7 carries W 2 and 2 x W 1 at L 0.15, 0.6 um2 of gate, against 0.3 um2 on every other tap
    assert flow.tap_load_ff(CASES / "trim_taps.spice") == pytest.approx(0.6 * 9.0 + 10.0, rel=1e-12)


@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "missing"),
    ("trim_taps_idle.spice", "tap_n31 of trim_taps"),
    ("trim_taps_garbled.spice", "xsw3"),
    ("trim_taps_drain.spice", "xmload"),
    ("final.json", "no subcircuit"),
])
def test_tap_load_fails(netlist, message):
    with pytest.raises((figures.MissingFigure, ValueError), match=message):
        flow.tap_load_ff(CASES / netlist)


@pytest.mark.parametrize("files", [
    {"corners": "absent.rpt"},
    {"final": "absent.json"},
    {"route": "absent.json"},
])
def test_missing_file_fails(files):
    with pytest.raises(figures.MissingFigure, match="missing"):
        read(**files)


@pytest.mark.parametrize("files", [
    {"corners": "corners_unconstrained.rpt"},
    {"route": "route_garbled.json"},
    {"route": "route_truncated.json"},
    {"final": "route.json"},
])
def test_garbled_value_fails(files):
    with pytest.raises(figures.MissingFigure):
        read(**files)


def test_disagreement_with_the_flow_fails():
    with pytest.raises(ValueError, match="setup slack"):
        read(final="final_halved.json")


def test_failed_make_exits_with_an_error(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, "flow/run.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.splitlines()[-1].startswith("Error: the flow stopped")
    assert " = " not in result.stdout

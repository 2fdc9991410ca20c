"""The column's hand-written netlists agree where they repeat one another."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LEAVES = ("xpix", "xamp", "xmir", "xmem")


def subcircuit(path, name):
    """{instance: [words]} of one subcircuit, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?ms)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    assert found, f"{path.name} has no subcircuit {name}"
    lines = [line.split("$")[0].split() for line in found[2].split("\n")]
    return found[1].split(), {words[0]: words[1:] for words in lines if words and not words[0].startswith("*")}


def test_slice_repeats_the_column():
    _, column = subcircuit(CELLS / "column.spice", "column_analog")
    _, piece = subcircuit(CELLS / "column_pair.spice", "column_slice")
    for leaf in LEAVES:
        assert piece[leaf] == column[leaf], leaf
    loads = {name: words for name, words in column.items() if name.startswith("cw_")}
    assert loads and {name: piece[name] for name in loads} == loads
    assert set(piece) == set(LEAVES) | set(loads) | {"xtaps"}


def taps_of(words):
    return [word for word in words if word.startswith("tap_n")]


def test_pair_has_one_string_and_two_of_the_rest():
    ports, core = subcircuit(CELLS / "column_pair.spice", "column_pair_analog")
    kinds = [words[-1] for name, words in core.items() if name.startswith("x")]
    assert sorted(kinds) == ["column_slice", "column_slice", "trim_string"]
    taps = [taps_of(core[name]) for name in ("xcola", "xcolb")]
    assert len(set(taps[0])) == len(set(taps[1])) == 32 and not set(taps[0]) & set(taps[1])
    assert taps_of(ports) == taps[0] + taps[1]

    _, pair = subcircuit(CELLS / "column_pair.spice", "column_pair")
    assert taps_of(pair["xlogic"]) == taps[0] + taps[1] == taps_of(pair["xcore"])


def test_string_taps_in_code_order():
    # The slice's t0 to t31 and the one-column DAC's taps take the string's nodes in the same order.
    ports, _ = subcircuit(CELLS / "column_pair.spice", "column_slice")
    t = [word for word in ports if re.fullmatch(r"t\d+", word)]
    assert t == [f"t{code}" for code in range(32)]
    _, pair = subcircuit(CELLS / "column_pair.spice", "column_pair_analog")
    _, dac = subcircuit(CELLS / "trim_dac.spice", "trim_dac")
    nodes = dac["xtaps"][-33:-1]
    assert pair["xcola"][-38:-6] == nodes == pair["xcolb"][-38:-6]
    assert nodes[0] == "top" and nodes[16] == "vref1" and nodes[31] == "s31"

from pathlib import Path

import pytest

from eupax import figures, mim_plates

CASES = Path(__file__).parent / "cases" / "mim_plates"


def netlist(name):
    return (CASES / name).read_text()


def capacitors(text):
    return {line.split()[0]: mim_plates.spice_number(line.split()[3]) for line in text.split("\n") if line.startswith("C")}


# NETLIST EDIT

def test_spice_numbers():
    assert mim_plates.spice_number("92.9f") == pytest.approx(92.9e-15)
    assert mim_plates.spice_number("1.5e-13") == pytest.approx(1.5e-13)
    assert mim_plates.spice_number("2MEG") == pytest.approx(2e6)
    assert mim_plates.spice_number("3pF") == pytest.approx(3e-12)
    with pytest.raises(mim_plates.PlatesFailed):
        mim_plates.spice_number("92.9q")


def test_lone_mim_loses_its_plate_term_only():
    text, pairs = mim_plates.strip(netlist("lone.spice"))
    [pair] = pairs
    # 33 x 33 um at 84.03 aF/um2
    assert pair.plate_term_f == pytest.approx(91.5087e-15, rel=1e-5)
    assert pair.between_f == pytest.approx(92.9e-15)
    assert pair.removed_f == pytest.approx(91.5087e-15, rel=1e-5)
    left = capacitors(text)
    assert left["C1"] == pytest.approx(1.3913e-15, rel=1e-3)
    assert left["C0"] == pytest.approx(1.2e-14)
    assert left["C2"] == pytest.approx(2.5e-15)
    assert "X1 first zero sky130_fd_pr__cap_mim_m3_1 l=33 w=33" in text


def test_shared_pairs_each_scope_apart():
    text, pairs = mim_plates.strip(netlist("shared.spice"))
    found = {pair.plates: pair for pair in pairs}
    assert set(found) == {("siggate", "vdd"), ("outgate", "vss")}
    signal = found[("siggate", "vdd")]
    # two units, one written across a continuation line, and two capacitors in either node order
    assert signal.count == 2
    assert signal.between_f == pytest.approx(170e-15)
    assert signal.removed_f == pytest.approx(2 * 484 * 84.03e-18)
    output = found[("outgate", "vss")]
    assert output.count == 2  # m=2
    assert output.removed_f == pytest.approx(2 * 484 * 84.03e-18)
    left = capacitors(text)
    assert "Cw1" not in left
    assert left["Cw0"] == pytest.approx(170e-15 - 2 * 484 * 84.03e-18, rel=1e-5)
    assert left["Cw2"] == pytest.approx(100e-15 - 2 * 484 * 84.03e-18, rel=1e-5)
    assert left["Cw3"] == pytest.approx(1e-15)
    # the mirror's siggate to vdd is another scope's and stays whole
    assert left["C0"] == pytest.approx(3e-15)
    assert "+ w=22" in text


def test_table_reports_each_pair():
    _, pairs = mim_plates.strip(netlist("lone.spice"))
    header, row = mim_plates.pair_table(pairs)
    assert header[0] == "Block"
    assert row[:3] == ("amp", "first / zero", "1 of 33 x 33 um")
    assert row[3:] == ("91.51", "92.90", "91.51", "1.39", "91.51")


@pytest.mark.parametrize("name, words", [
    ("no_pair.spice", "no capacitor between the plates first and zero"),
    ("no_mim.spice", "no MIM"),
    ("garbled.spice", "not a SPICE number"),
    ("short.spice", "under 90%"),
    ("other_model.spice", "no plate term"),
])
def test_a_netlist_that_does_not_fit_fails(name, words):
    with pytest.raises(mim_plates.PlatesFailed, match=words):
        mim_plates.strip(netlist(name))


def test_strip_command(tmp_path, capsys):
    output = tmp_path / "amp.spice"
    assert mim_plates.main(["strip", str(CASES / "lone.spice"), str(output)]) == 0
    assert capacitors(output.read_text())["C1"] == pytest.approx(1.3913e-15, rel=1e-3)
    assert "91.51" in capsys.readouterr().out
    assert mim_plates.main(["strip", str(CASES / "no_pair.spice"), str(tmp_path / "none.spice")]) == 1
    assert mim_plates.main(["strip", str(tmp_path / "absent.spice"), str(tmp_path / "none.spice")]) == 1


# ROWS

def test_rows_follow_includes():
    rows = mim_plates.configuration_rows(CASES / "rows.toml", CASES)
    assert rows["phase_margin"] == mim_plates.Row("phase_margin", "loop", "phase_margin_deg", low=55)
    assert rows["review_memory_error"] == mim_plates.Row("review_memory_error", "cds_memory", "error_pct", high=1)


def test_limits_are_inclusive():
    margin = mim_plates.Row("phase_margin", "loop", "phase_margin_deg", low=55)
    error = mim_plates.Row("review_memory_error", "cds_memory", "error_pct", high=1)
    assert not margin.missed(55) and margin.missed(54.99)
    assert not error.missed(1) and error.missed(1.01)
    assert margin.limit == "at least 55" and error.limit == "at most 1"


def fake_runs(folder, printed):
    for (bench, corner), lines in printed.items():
        run = folder / bench / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text("\n".join(lines) + "\n")


ROWS = [mim_plates.Row("phase_margin", "loop", "phase_margin_deg", low=55),
        mim_plates.Row("review_memory_error", "cds_memory", "error_pct", high=1)]


def simulate_with(printed):
    def simulate(run, folder):
        folder.mkdir(parents=True)
        log = folder / "run.log"
        log.write_text(printed[(run.parent.name, run.name)] + "\n")
        _, pairs = mim_plates.strip(netlist("lone.spice"))
        return log, pairs
    return simulate


def test_collect_pairs_each_figure_with_its_rerun(tmp_path):
    fake_runs(tmp_path / "runs", {("loop", "tt"): ["phase_margin_deg = 88.5"], ("loop", "ff_hot"): ["phase_margin_deg = 76.2"],
                                  ("cds_memory", "tt"): ["error_pct = 0.53"], ("cds_memory", "ff_hot"): ["error_pct = 0.60"]})
    simulate = simulate_with({("loop", "tt"): "phase_margin_deg = 86.0", ("loop", "ff_hot"): "phase_margin_deg = 74.0",
                              ("cds_memory", "tt"): "error_pct = 0.50", ("cds_memory", "ff_hot"): "error_pct = 1.2"})
    values, pairs = mim_plates.collect(tmp_path / "runs", tmp_path / "out", ROWS, ["tt", "ff_hot"], simulate)
    assert values[("phase_margin", "tt")] == (88.5, 86.0)
    assert values[("phase_margin", "ff_hot")] == (76.2, 74.0)
    assert values[("review_memory_error", "ff_hot")] == (0.60, 1.2)
    text, misses = mim_plates.document(values, pairs, ROWS, ["tt", "ff_hot"], "abc1234")
    assert misses == ["review_memory_error at ff_hot"]
    assert "**1.2**" in text and text.count("**") == 2
    assert "     - -2.5" in text and "     - +0.6" in text
    assert "commit abc1234" in text and "eupax/mim_plates.py" in text
    assert "     - 91.51" in text


def test_document_all_met_in_either_order():
    _, pairs = mim_plates.strip(netlist("lone.spice"))
    for extracted, removed in ((88.5, 86.0), (86.0, 88.5)):
        values = {("phase_margin", "tt"): (extracted, removed), ("review_memory_error", "tt"): (0.5, 0.4)}
        text, misses = mim_plates.document(values, {"loop": pairs}, ROWS, ["tt"], "abc1234")
        assert misses == []
        assert "Every row holds" in text
        assert f"     - {removed - extracted:+.3g}" in text


def test_collect_fails_on_a_missing_figure(tmp_path):
    fake_runs(tmp_path / "runs", {("loop", "tt"): ["phase_margin_deg = 88.5"], ("cds_memory", "tt"): ["error_pct = 0.53"]})
    simulate = simulate_with({("loop", "tt"): "ugf = 1e6", ("cds_memory", "tt"): "error_pct = 0.5"})
    with pytest.raises(figures.MissingFigure):
        mim_plates.collect(tmp_path / "runs", tmp_path / "out", ROWS, ["tt"], simulate)
    with pytest.raises(figures.MissingFigure):
        mim_plates.collect(tmp_path / "runs", tmp_path / "out2", ROWS, ["ss_cold"], simulate)


def test_rerun_needs_a_run_folder(tmp_path):
    with pytest.raises(mim_plates.PlatesFailed, match="no run.sp"):
        mim_plates.rerun(tmp_path / "loop" / "tt", tmp_path / "out")
    run = tmp_path / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n.end\n")
    (run / "cells.spice").write_text(netlist("lone.spice"))
    with pytest.raises(mim_plates.PlatesFailed, match="spiceinit"):
        mim_plates.rerun(run, tmp_path / "out")


def test_rows_command_fails_on_an_unknown_row(tmp_path, capsys):
    record = tmp_path / "record.rst"
    code = mim_plates.main(["rows", str(tmp_path), str(tmp_path / "out"), str(record), "--config", str(CASES / "limits.toml"),
                            "--rows", "phase_margin", "no_such_row", "--corners", "tt", "--commit", "abc1234"])
    assert code == 1
    assert "no_such_row" in capsys.readouterr().out
    assert not record.exists()

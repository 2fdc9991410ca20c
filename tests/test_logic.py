import shutil
from pathlib import Path

import pytest

from eupax import logic

CASES = Path(__file__).parent / "cases" / "logic"
TOOLS = shutil.which("iverilog") and shutil.which("vvp")


def case(name):
    return (CASES / name).read_text()


# FIGURE LINE
def test_known_counts():
    assert logic.read_figure(case("bench_failures.log"), "failures") == 3
    assert logic.read_figure(case("reset_unknown.log"), "unknown_outputs") == 2


@pytest.mark.parametrize("name", ["bench_ended_early.log", "bench_garbled.log", "bench_negative.log",
                                  "bench_not_last.log", "bench_twice.log"])
def test_bad_figure_line_fails(name):
    with pytest.raises(logic.RunFailed):
        logic.read_figure(case(name), "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(logic.RunFailed):
        logic.read_figure(case("reset_unknown.log"), "failures")


# TOOL RUNS
def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["bench"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_missing_source_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(logic.TESTBENCHES, "bench", ("logic_tb", [tmp_path / "absent_tb.sv"], "failures"))
    assert logic.main(["bench", "--out", str(tmp_path)]) == 1
    assert "Error: bench:" in capsys.readouterr().out


@pytest.mark.skipif(not TOOLS, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("top", ["broken_tb", "early_tb"])
def test_compile_error_or_early_end_fails(monkeypatch, tmp_path, capsys, top):
    monkeypatch.setitem(logic.TESTBENCHES, "bench", (top, [CASES / f"{top}.sv"], "failures"))
    assert logic.main(["bench", "--out", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "Error: bench:" in output
    assert "failures =" not in output


@pytest.mark.skipif(not TOOLS, reason="Icarus Verilog is not installed")
def test_real_testbenches_run(tmp_path, capsys):
    assert logic.main(["bench", "reset", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == ["failures", "unknown_outputs"]
    assert all(line.split(" = ")[1].isdigit() for line in printed)

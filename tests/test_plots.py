import sys
from pathlib import Path

import numpy
import pytest

from eupax import figures, linearity

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = ROOT / "tests/cases/plots"
LOOP = ("frequency", "loop_db", "loop_deg")


def test_reads_wrdata_columns():
    data = plots.read_columns(CASES / "loop_point.txt", LOOP)
    assert data["frequency"].tolist() == [10, 1e6, 1e7]
    assert data["loop_db"][1] == 20
    assert data["loop_deg"][2] == -130


@pytest.mark.parametrize("case", ["loop_garbled.txt", "loop_short_row.txt", "loop_falling.txt"])
def test_garbled_wrdata_fails(case):
    with pytest.raises(ValueError):
        plots.read_columns(CASES / case, LOOP)


def test_wrdata_of_other_vectors_fails():
    with pytest.raises(ValueError):
        plots.read_columns(CASES / "loop_point.txt", ("frequency", "loop_deg", "loop_db"))


def test_missing_wrdata_fails():
    with pytest.raises(figures.MissingFigure):
        plots.read_columns(CASES / "absent.txt", LOOP)


def test_settling_error_known_answer():
    data = plots.read_columns(CASES / "settle_point.txt", ("time", "vsd"))
    time, error = plots.settling_error_pct(data["time"], data["vsd"], 25e-3, 2.5e-6)
    assert time.tolist() == [0, 1e-6, 2e-6]
    assert error == pytest.approx([100, 20, 1])


def test_settling_error_needs_a_final_value():
    with pytest.raises(ValueError):
        plots.settling_error_pct(numpy.array([0.0, 1e-6]), numpy.array([0.0, 0.01]), -0.01, 2e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_transfer_fit_known_answer(sign):
    levels, outputs = [0.0, 1.0, 2.0], [0.0, 2.0 * sign, 2.0 * sign]
    slope, offset, deviation = plots.transfer_fit(levels, outputs)
    assert slope == pytest.approx(sign)
    assert offset == pytest.approx(sign / 3)
    assert deviation == pytest.approx([-50 / 3 * sign, 100 / 3 * sign, -50 / 3 * sign])
    assert max(abs(deviation)) == pytest.approx(linearity.inl_pct(levels, outputs))


def test_transfer_fit_of_a_flat_output_fails():
    with pytest.raises(ValueError):
        plots.transfer_fit([0.15, 0.4, 0.65], [2.0, 2.0, 2.0])


def test_noise_terms_add_up():
    names = [f"{name}_uv_{light}" for name, _ in plots.NOISE_TERMS for light in ("dark", "full")]
    values = figures.read(CASES / "noise_post.log", names)
    terms = plots.noise_terms(values, "dark")
    assert terms["loop"] == 200
    assert terms["memory_ktc"] == 150
    assert terms["read_noise"] == pytest.approx(424.264)


def test_noise_terms_that_do_not_add_up_fail():
    names = [f"{name}_uv_{light}" for name, _ in plots.NOISE_TERMS for light in ("dark", "full")]
    values = figures.read(CASES / "noise_post.log", names)
    with pytest.raises(ValueError):
        plots.noise_terms(values, "full")


def test_run_folder_must_be_one(tmp_path):
    (tmp_path / "lowest/spec/linearity/tt_vref1_1.525").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "lowest", "linearity").name == "tt_vref1_1.525"
    (tmp_path / "lowest/spec/linearity/tt_vref1_1.43").mkdir()
    with pytest.raises(figures.MissingFigure):
        plots.run_folder(tmp_path, "lowest", "linearity")
    with pytest.raises(figures.MissingFigure):
        plots.run_folder(tmp_path, "highest", "linearity")

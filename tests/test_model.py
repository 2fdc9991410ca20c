import numpy
import pytest

from eupax import model

COEFFICIENTS = {
    "u0": 1.15, "g0": 40e-6, "g1": 80e-6, "g2": 0.0, "g3": 0.0, "h0": 30e-6, "h1": 0.0,
    "r_vref2": 0.0, "vos0": 0.0, "vos_i": 0.0, "vos_cm": 0.0, "dac_step": -1e-3, "dac_offset": 0.0,
    "ika": 1e-6, "ratio1_0": 1.0, "ratio1_i": 0.0, "ratio2_0": 1.0, "ratio2_i": 0.0,
    "i_ped1": 1e-6, "mem_gain1": 1.0, "i_ped2": 1e-6, "mem_gain2": 1.0, "g_out": 0.0,
}


def pixel(gate_drive, vsd):
    u = gate_drive - 1.15
    return vsd * (40e-6 + 80e-6 * u) - 30e-6 * vsd**2


# FITS

def test_pixel_fit_recovers_its_coefficients():
    gate, drain = numpy.meshgrid(numpy.linspace(0.85, 1.45, 13), numpy.linspace(0.02, 0.136, 8))
    gate, drain = gate.ravel(), drain.ravel()
    u = gate - 1.15
    current = drain * (40e-6 + 80e-6 * u - 20e-6 * u**2 + 5e-6 * u**3) - drain**2 * (30e-6 + 10e-6 * u)
    found, residual = model.fit_pixel(gate, drain, current)
    expected = {"g0": 40e-6, "g1": 80e-6, "g2": -20e-6, "g3": 5e-6, "h0": 30e-6, "h1": 10e-6}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6)
    assert residual < 1e-6


def test_pixel_fit_needs_points():
    with pytest.raises(ValueError):
        model.fit_pixel([1.0, 1.1], [0.07, 0.07], [1e-6, 2e-6])
    with pytest.raises(ValueError):
        model.fit_pixel(numpy.ones(9), numpy.ones(8), numpy.ones(9))


def test_line_known():
    offset, slope = model.fit_line([0, 1, 2, 3], [1.0, -1.0, -3.0, -5.0])
    assert offset == pytest.approx(1.0)
    assert slope == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        model.fit_line([1, 1], [0, 1])


def test_loop_fit_known():
    points = [(vref1t, current, 2e-3 + 100 * current - 0.5 * (vref1t - 1.478))
              for vref1t in (1.43, 1.478, 1.525) for current in (1e-6, 5e-6)]
    found = model.fit_loop(points)
    assert found["vos0"] == pytest.approx(2e-3)
    assert found["vos_i"] == pytest.approx(100)
    assert found["vos_cm"] == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        model.fit_loop(points[:2])


def test_signal_error_in_both_orders():
    # a model signal half the transistors' is 50% off, twice is 100% off, whichever line is larger
    assert model.signal_error_pct([1e-6, 2e-6], [1e-6, 3e-6]) == pytest.approx(50)
    assert model.signal_error_pct([1e-6, 5e-6], [1e-6, 3e-6]) == pytest.approx(100)
    assert model.signal_error_pct([1.0e-6, 3.03e-6], [1e-6, 3e-6]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        model.signal_error_pct([1e-6, 2e-6], [3e-6, 1e-6])


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(model.SimulationFailed):
        model.read_table(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.1 2e-6\n0.2 nan\n")
    with pytest.raises(model.SimulationFailed):
        model.read_table(garbled, 2)
    garbled.write_text("0.1 2e-6\n0.2 oops\n")
    with pytest.raises(model.SimulationFailed):
        model.read_table(garbled, 2)
    table = tmp_path / "table.txt"
    table.write_text("0.1 2e-6\n0.2 3e-6\n")
    assert model.read_table(table, 2).shape == (2, 2)


def test_coefficients_round_trip(tmp_path):
    model.write_coefficients(tmp_path / "coefficients.txt", COEFFICIENTS)
    assert model.read_coefficients(tmp_path / "coefficients.txt") == pytest.approx(COEFFICIENTS)


# THE MODEL IN ICARUS

def test_model_lines_known(tmp_path):
    # with ideal mirror and memory, iout is the pedestal plus the pixel's change between samples
    levels = [(0.65, 0.65), (0.40, 0.65)]
    lines = model.model_lines(tmp_path, COEFFICIENTS, levels)
    assert lines[0] == pytest.approx(1e-6, rel=1e-9)
    signal = pixel(1.55 - 0.40, 0.072) - pixel(1.55 - 0.65, 0.072)
    assert lines[1] - lines[0] == pytest.approx(signal, rel=1e-6)


def test_model_x2_and_code(tmp_path):
    levels = [(0.65, 0.65), (0.40, 0.65)]
    x1 = model.model_lines(tmp_path, COEFFICIENTS, levels)
    x2 = model.model_lines(tmp_path, COEFFICIENTS, levels, gain2=1)
    assert x2[1] - x2[0] == pytest.approx(2 * (x1[1] - x1[0]), rel=1e-9)
    # code 26 is 10 mV more Vsd
    higher = model.model_lines(tmp_path, COEFFICIENTS, levels, code=26)
    signal = pixel(1.55 - 0.40, 0.082) - pixel(1.55 - 0.65, 0.082)
    assert higher[1] - higher[0] == pytest.approx(signal, rel=1e-6)


def test_model_needs_its_levels(tmp_path):
    with pytest.raises(model.SimulationFailed):
        model.model_lines(tmp_path, COEFFICIENTS, [])


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "Error" in capsys.readouterr().out


class FakeMemoryBench:
    """Memory runs whose read current is pedestal + gain * step, less g_out * 0.1 V on the low-ADC run."""

    def __init__(self, folder, fail=None):
        self.folder, self.fail = folder, fail

    def run(self, name, body):
        log = self.folder / f"{name}.log"
        if name == self.fail:
            log.write_text("sunk_shs failed\n")
            return log
        k = 2 if name.startswith("memory_x2") else 1
        signal = {"0": 1.0e-6, "1": 3.0e-6, "2": 5.0e-6}.get(name[-1], 3.0e-6)
        step = k * (signal - 1.0e-6)
        pedestal, gain = (1.2e-6, 0.99) if k == 1 else (1.3e-6, 0.98)
        read = pedestal + gain * step - (2e-8 if name == "memory_adc_low" else 0.0)
        log.write_text(f"sunk_shs = {k * signal}\nsunk_shr = {k * 1.0e-6}\nread_avg = {read}\n")
        return log


def test_memory_coefficients_from_runs_side_by_side(tmp_path):
    found = model.memory_coefficients(FakeMemoryBench(tmp_path), 1.0, 5.0)
    assert found["i_ped1"] == pytest.approx(1.2e-6)
    assert found["mem_gain1"] == pytest.approx(0.99)
    assert found["i_ped2"] == pytest.approx(1.3e-6)
    assert found["mem_gain2"] == pytest.approx(0.98)
    assert found["g_out"] == pytest.approx(2e-7)
    assert sorted(path.stem for path in tmp_path.glob("*.log")) == sorted(
        [f"memory_x{k}_{i}" for k in (1, 2) for i in range(3)] + ["memory_adc_low"])


def test_memory_coefficients_fail_with_one_failed_run(tmp_path):
    with pytest.raises(model.figures.MissingFigure):
        model.memory_coefficients(FakeMemoryBench(tmp_path, fail="memory_x2_1"), 1.0, 5.0)

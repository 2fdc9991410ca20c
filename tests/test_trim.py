import pytest

from eupax import trim

VSD_MV = 72.0


def column(error, step=1.0):
    """Gain of a column against code: proportional to Vsd, with a gain error common to every code."""
    def gain(code):
        return 10e-6 * (1 + error) * (VSD_MV + step * (code - 16)) / VSD_MV
    return gain


@pytest.mark.parametrize("error", [0.03, -0.03, 0.1, -0.1, 0.0])
def test_search_finds_nearest_code(error):
    gain = column(error)
    code, found_gain, found = trim.search(gain, 10e-6, VSD_MV)
    best = min(range(32), key=lambda candidate: abs(gain(candidate) / 10e-6 - 1))
    assert code == best
    assert found_gain == gain(code)
    assert abs(found_gain / 10e-6 - 1) <= 0.5 / VSD_MV * 1.01 + 1e-9


def test_high_gain_takes_a_lower_code():
    assert trim.search(column(0.05), 10e-6, VSD_MV)[0] < 16
    assert trim.search(column(-0.05), 10e-6, VSD_MV)[0] > 16


def test_first_guess_known():
    # 3% high: 72 mV x (1/1.03 - 1) is -2.1 mV, so code 14
    assert trim.first_code(10e-6, 10.3e-6, VSD_MV) == 14
    assert trim.first_code(10.3e-6, 10e-6, VSD_MV) == 18


def test_search_with_a_short_step_still_converges():
    # the real step is 0.8 mV, so the first guess falls short and the search walks on
    gain = column(0.08, step=0.8)
    code, _, found = trim.search(gain, 10e-6, VSD_MV)
    assert code == min(range(32), key=lambda candidate: abs(gain(candidate) / 10e-6 - 1))
    assert len(found) <= 2 + trim.SEARCH_STEPS


def test_range_is_clamped():
    assert trim.first_code(10e-6, 20e-6, VSD_MV) == 0
    assert trim.first_code(20e-6, 10e-6, VSD_MV) == 31
    code, _, _ = trim.search(column(-0.4), 10e-6, VSD_MV)
    assert code == 31


def test_bad_gain_fails():
    with pytest.raises(ValueError):
        trim.first_code(10e-6, 0.0, VSD_MV)
    with pytest.raises(ValueError):
        trim.first_code(-1e-6, 10e-6, VSD_MV)


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VREF2", raising=False)
    assert trim.main([]) == 1
    assert "Error" in capsys.readouterr().out

import pytest

from eupax.transfer import Line, transfer_errors, worst

PEDESTAL = 1.0e-6


def column(gain, error_mid=0.0, error_full=0.0):
    """Lines of a column with a pedestal and a gain, and given errors at iout."""
    def line(name, isig, irst, error):
        return Line(name, PEDESTAL + gain * (isig - irst) + error, isig, irst)
    return [line("dark", 2.3e-6, 2.3e-6, 0.0), line("mid", 4.6e-6, 2.3e-6, error_mid), line("full", 7.1e-6, 2.3e-6, error_full)]


def test_exact_column_has_no_error():
    errors = transfer_errors(column(2), gain=2)
    assert errors["mid"] == pytest.approx(0, abs=1e-9) and errors["full"] == pytest.approx(0, abs=1e-9)


def test_pedestal_and_dark_offset_cancel():
    lines = column(1)
    shifted = [Line(line.name, line.iout + 0.3e-6, line.isig, line.irst) for line in lines]
    assert worst(transfer_errors(shifted, gain=1)) == pytest.approx(0, abs=1e-9)


def test_known_error_in_percent_of_full_scale():
    # full scale is 2 x 4.8 uA = 9.6 uA; 0.48 uA high at mid is +5%
    errors = transfer_errors(column(2, error_mid=0.48e-6), gain=2)
    assert errors["mid"] == pytest.approx(5.0, rel=1e-6)


def test_wrong_gain_is_seen():
    # a column at x1 judged as x2 is 50% short at full scale
    assert transfer_errors(column(1), gain=2)["full"] == pytest.approx(-50.0, rel=1e-6)


def test_sign_of_error_kept():
    assert transfer_errors(column(1, error_full=-0.24e-6), gain=1)["full"] == pytest.approx(-5.0, rel=1e-6)


def test_worst_in_both_orders():
    assert worst({"mid": 1.0, "full": -3.0}) == -3.0
    assert worst({"full": -3.0, "mid": 1.0}) == -3.0
    assert worst({"mid": 4.0, "full": -3.0}) == 4.0


def test_lines_in_any_order():
    lines = column(2, error_mid=0.1e-6)
    assert transfer_errors(lines[::-1], gain=2) == pytest.approx(transfer_errors(lines, gain=2))


def test_missing_line_fails():
    with pytest.raises(ValueError):
        transfer_errors(column(1)[:2], gain=1)
    with pytest.raises(ValueError):
        transfer_errors(column(1)[1:], gain=1)
    with pytest.raises(ValueError):
        worst({})


def test_garbled_lines_fail():
    lines = column(1)
    with pytest.raises(ValueError):
        transfer_errors(lines + [lines[0]], gain=1)
    with pytest.raises(ValueError):
        transfer_errors(lines, gain=0)
    flat = [Line(line.name, line.iout, 2.3e-6, 2.3e-6) for line in lines]
    with pytest.raises(ValueError):
        transfer_errors(flat, gain=1)

import pytest

from eupax.figures import MissingFigure, read


def test_reads_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("isig = 1.0e-06\nnoise\nisig = 2.5e-06\nirst               =  -3.000000e-07\n")
    assert read(log, ["isig", "irst"]) == {"isig": 2.5e-6, "irst": -3e-7}


def test_missing_file_fails(tmp_path):
    with pytest.raises(MissingFigure):
        read(tmp_path / "absent.log", ["isig"])


def test_missing_name_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("isig = 1e-6\n")
    with pytest.raises(MissingFigure):
        read(log, ["isig", "irst"])


def test_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("irst = 1e-6\n meas tran irst find i(v1) at=9u failed!\n")
    with pytest.raises(MissingFigure):
        read(log, ["irst"])


def test_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("isig = 1.0e-0x6\nirst = nan\n")
    with pytest.raises(MissingFigure):
        read(log, ["isig"])
    with pytest.raises(MissingFigure):
        read(log, ["irst"])


def test_error_form_of_failed_measure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("isig = 1e-6\nError: measure  isig  find(AT) : out of interval\n")
    with pytest.raises(MissingFigure):
        read(log, ["isig"])


def test_measure_with_window(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("iout_1              =  1.313076e-06 from=  6.800000e-06 to=  7.904294e-06\n"
                   "isig_1 = 2e-6 at= 3.99e-06\n")
    assert read(log, ["iout_1", "isig_1"]) == {"iout_1": 1.313076e-06, "isig_1": 2e-6}


def test_report_prints_figures_and_fails_on_error(capsys):
    from eupax.figures import report
    assert report(lambda: {"gain_ua_per_v": 5.95}) == 0
    assert capsys.readouterr().out == "gain_ua_per_v = 5.95\n"

    def broken():
        raise MissingFigure("iout_3 is not printed")
    assert report(broken) == 1
    assert capsys.readouterr().out.startswith("Error: iout_3")

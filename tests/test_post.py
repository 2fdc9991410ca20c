from pathlib import Path

import pytest

from eupax import post


def write_column_log(path, mid_error=0.0):
    # pedestal 1 uA, x1; mid-scale 2.9 uA of signal, full scale 4.8 uA
    lines = {1: (2.3e-6, 2.3e-6, 0.0), 2: (5.2e-6, 2.3e-6, mid_error), 3: (7.1e-6, 2.3e-6, 0.0)}
    text = []
    for line, (isig, irst, error) in lines.items():
        text += [f"isig_{line}            =  {isig:e}", f"irst_{line} = {irst:e}", f"iout_{line} = {1e-6 + isig - irst + error:e}"]
    path.write_text("\n".join(text) + "\n")


def test_column_known_error(tmp_path):
    log = tmp_path / "run.log"
    write_column_log(log, mid_error=0.096e-6)
    found = post.column(log, gain=1)
    assert found["transfer_error_mid_pct"] == pytest.approx(2.0, rel=1e-6)
    assert found["transfer_error_pct"] == pytest.approx(2.0, rel=1e-6)
    assert found["dark_output_ua"] == pytest.approx(1.0, rel=1e-6)


def test_column_negative_error_is_worst_by_size(tmp_path):
    log = tmp_path / "run.log"
    write_column_log(log, mid_error=-0.192e-6)
    assert post.column(log, gain=1)["transfer_error_pct"] == pytest.approx(4.0, rel=1e-6)


def test_column_missing_line_fails(tmp_path):
    log = tmp_path / "run.log"
    write_column_log(log)
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith("iout_3")))
    with pytest.raises(Exception):
        post.column(log, gain=1)


def test_main_fails_without_log(tmp_path, capsys):
    assert post.main(["column", "--log", str(tmp_path / "absent.log")]) == 1
    assert "Error" in capsys.readouterr().out


def test_linearity_from_log(tmp_path):
    log = tmp_path / "run.log"
    levels = [0.65 - 0.0625 * index for index in range(9)]
    text = []
    for index, level in enumerate(levels, 1):
        bow = 0.02e-6 if index == 5 else 0.0
        text += [f"pd_shs_{index} = {level:e}", f"iout_{index} = {1e-6 + 5.8e-6 * (0.65 - level) + bow:e}"]
    log.write_text("\n".join(text) + "\n")
    # 0.02 uA on a 2.9 uA span, less the fit's share of it
    assert post.linearity_figures(log, 9)["inl_pct"] == pytest.approx(100 * 0.02 / 2.9 * (1 - 1 / 9), rel=0.05)


def write_trim_log(path, vsd_of=None, gain_of=None):
    """Lines of an exact column whose output is k beta Vsd times the pd swing, over a pedestal."""
    beta = 60e-6
    text = []
    for line, (code, mirror) in post.TRIM_LINES.items():
        vsd = (vsd_of or {}).get(line, 0.072 + (code - 16) * 1e-3)
        swing = 0.018 if line == 1 else 0.25
        k = (gain_of or {}).get(line, mirror)
        iout = 1e-6 + k * beta * vsd * swing
        text += [f"vsd_shs_{line} = {vsd:e}", f"pd_shs_{line} = {0.65 - swing:e}", f"pd_shr_{line} = 0.65", f"iout_{line} = {iout:e}"]
    path.write_text("\n".join(text) + "\n")


def test_column_trim_exact(tmp_path):
    log = tmp_path / "run.log"
    write_trim_log(log)
    found = post.column_trim(log)
    assert found["vsd_step_error_mv"] == pytest.approx(0, abs=1e-9)
    assert found["gain_ratio_error_pct"] == pytest.approx(0, abs=1e-9)


def test_column_trim_reversed_polarity(tmp_path):
    # codes 0 and 31 swapped by a reversed decoder: 31 mV steps the wrong way
    log = tmp_path / "run.log"
    write_trim_log(log, vsd_of={3: 0.072 + 15e-3, 4: 0.072 - 16e-3, 7: 0.072 - 16e-3})
    found = post.column_trim(log)
    assert found["vsd_step_error_mv_3"] == pytest.approx(31.0, rel=1e-6)
    assert found["vsd_step_error_mv_4"] == pytest.approx(-31.0, rel=1e-6)
    assert found["vsd_step_error_mv"] == pytest.approx(31.0, rel=1e-6)


def test_column_trim_gain_select_lost(tmp_path):
    # x2 never taken: lines 5 and 7 read half their expected gain
    log = tmp_path / "run.log"
    write_trim_log(log, gain_of={5: 1, 7: 1})
    found = post.column_trim(log)
    assert found["gain_ratio_error_pct_5"] == pytest.approx(-50.0, rel=1e-6)
    assert found["gain_ratio_error_pct"] == pytest.approx(50.0, rel=1e-6)


def test_column_trim_change_inside_line(tmp_path):
    # a register that lets gsel through inside line 6 doubles that line
    log = tmp_path / "run.log"
    write_trim_log(log, gain_of={6: 2})
    assert post.column_trim(log)["gain_ratio_error_pct_6"] == pytest.approx(100.0, rel=1e-6)


def test_column_trim_missing_line_fails(tmp_path):
    log = tmp_path / "run.log"
    write_trim_log(log)
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith("vsd_shs_7")))
    with pytest.raises(Exception):
        post.column_trim(log)


def write_pair_log(path, error_a=0.0, error_b=0.0, gain_b=2, vsd_b=0.087):
    """A pair whose columns take their light in turn; isig and irst are the two pixels' sum."""
    # pixel currents (isig, irst) of each column in lines 2 to 6, A
    pixel_a = {2: (2.3e-6, 2.3e-6), 3: (5.2e-6, 2.3e-6), 4: (7.1e-6, 2.3e-6), 5: (7.1e-6, 2.3e-6), 6: (7.1e-6, 2.3e-6)}
    pixel_b = {2: (2.8e-6, 2.8e-6), 3: (2.8e-6, 2.8e-6), 4: (2.8e-6, 2.8e-6), 5: (6.3e-6, 2.8e-6), 6: (8.6e-6, 2.8e-6)}
    text = ["vsd_shs_a_2 = 7.2e-02", f"vsd_shs_b_2 = {vsd_b:e}"]
    for line in range(2, 7):
        (sig_a, rst_a), (sig_b, rst_b) = pixel_a[line], pixel_b[line]
        iout_a = 1e-6 + sig_a - rst_a + (error_a if line == 3 else 0.0)
        iout_b = 1.5e-6 + gain_b * (sig_b - rst_b) + (error_b if line == 6 else 0.0)
        text += [f"isig_{line} = {sig_a + sig_b:e}", f"irst_{line} = {rst_a + rst_b:e}",
                 f"iout_a_{line} = {iout_a:e}", f"iout_b_{line} = {iout_b:e}"]
    path.write_text("\n".join(text) + "\n")


PAIR_GAINS = {"a": 1, "b": 2}
PAIR_CODES = {"a": 16, "b": 31}


def test_pair_known_errors(tmp_path):
    # column a: 0.096 uA on a 4.8 uA full scale; column b: -0.23 uA on 2 x 5.8 uA
    log = tmp_path / "run.log"
    write_pair_log(log, error_a=0.096e-6, error_b=-0.232e-6)
    found = post.pair(log, PAIR_GAINS, PAIR_CODES)
    assert found["transfer_error_mid_pct_a"] == pytest.approx(2.0, rel=1e-6)
    assert found["transfer_error_pct_a"] == pytest.approx(2.0, rel=1e-6)
    assert found["transfer_error_full_pct_b"] == pytest.approx(-2.0, rel=1e-6)
    assert found["transfer_error_pct_b"] == pytest.approx(2.0, rel=1e-6)
    assert found["dark_output_ua_a"] == pytest.approx(1.0, rel=1e-6)
    assert found["dark_output_ua_b"] == pytest.approx(1.5, rel=1e-6)
    assert found["vsd_step_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_pair_worse_column_either_way(tmp_path):
    log = tmp_path / "run.log"
    write_pair_log(log, error_a=0.144e-6, error_b=0.116e-6)
    assert post.pair(log, PAIR_GAINS, PAIR_CODES)["transfer_error_pct"] == pytest.approx(3.0, rel=1e-6)
    write_pair_log(log, error_a=0.048e-6, error_b=-0.348e-6)
    assert post.pair(log, PAIR_GAINS, PAIR_CODES)["transfer_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_pair_gain_select_crossed(tmp_path):
    # column b left at x1: half the output that its k of 2 asks for
    log = tmp_path / "run.log"
    write_pair_log(log, gain_b=1)
    found = post.pair(log, PAIR_GAINS, PAIR_CODES)
    assert found["transfer_error_full_pct_b"] == pytest.approx(-50.0, rel=1e-6)
    assert found["transfer_error_pct"] == pytest.approx(50.0, rel=1e-6)


def test_pair_taps_crossed(tmp_path):
    # column b at code 16 and column a at 31: the step between them is reversed
    log = tmp_path / "run.log"
    write_pair_log(log, vsd_b=0.057)
    assert post.pair(log, PAIR_GAINS, PAIR_CODES)["vsd_step_error_mv"] == pytest.approx(-30.0, rel=1e-6)


def test_pair_missing_line_fails(tmp_path):
    log = tmp_path / "run.log"
    write_pair_log(log)
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith("iout_b_5")))
    with pytest.raises(Exception):
        post.pair(log, PAIR_GAINS, PAIR_CODES)


def test_pair_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    write_pair_log(log)
    log.write_text(log.read_text().replace("isig_4 = ", "isig_4 = nan"))
    with pytest.raises(Exception):
        post.pair(log, PAIR_GAINS, PAIR_CODES)


def test_pair_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    write_pair_log(log)
    log.write_text(log.read_text() + "meas tran iout_a_3 avg iout_a from=6.3e-06 to=7.4e-06 failed!\n")
    assert post.main(["pair", "--gain-b", "2", "--code-b", "31", "--log", str(log)]) == 1


def test_pair_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    write_pair_log(log, error_a=0.096e-6)
    assert post.main(["pair", "--gain-b", "2", "--code-b", "31", "--log", str(log)]) == 0
    assert "transfer_error_pct = 2" in capsys.readouterr().out


CASES = Path(__file__).parent / "cases" / "post"


def test_pair_from_bench_log():
    # measure lines of a pair_function run at tt, as ngspice prints them
    found = post.pair(CASES / "pair_function.log", PAIR_GAINS, PAIR_CODES)
    assert found["transfer_error_pct_a"] == pytest.approx(0.556191, rel=1e-5)
    assert found["transfer_error_pct_b"] == pytest.approx(0.196164, rel=1e-5)
    assert found["transfer_error_pct"] == pytest.approx(0.556191, rel=1e-5)


@pytest.mark.parametrize("case", ["pair_function_truncated.log", "pair_function_garbled.log", "absent.log"])
def test_pair_bad_bench_log_fails(case):
    assert post.main(["pair", "--gain-b", "2", "--code-b", "31", "--log", str(CASES / case)]) == 1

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

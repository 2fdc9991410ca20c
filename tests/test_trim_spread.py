import pytest

from eupax import trim_spread


def test_bias_common_to_samples_is_caught():
    # 19 samples at -1.0% and one at +1.9% from the mismatch-free column: the row reads 1.9%,
    # but the mean is -0.855%, so the last sample is 2.8% from it
    gains = {"tt": [0.99] * 19 + [1.019]}
    spread, mean = trim_spread.spreads(gains)["tt"]
    assert mean == pytest.approx(0.99145, rel=1e-6)
    assert spread == pytest.approx(100 * (1.019 / 0.99145 - 1), rel=1e-6)
    assert spread > trim_spread.LIMIT_PCT


def test_worst_in_both_orders():
    low_first = trim_spread.spreads({"tt": [0.97, 1.0, 1.01]})["tt"][0]
    high_first = trim_spread.spreads({"tt": [1.01, 1.0, 0.97]})["tt"][0]
    assert low_first == pytest.approx(high_first)
    assert low_first == pytest.approx(100 * (1 - 0.97 / (2.98 / 3)), rel=1e-9)


def test_corners_kept_apart():
    found = trim_spread.spreads({"tt": [1.0, 1.0], "ff_hot": [2.0, 2.1]})
    assert found["tt"][0] == pytest.approx(0)
    assert found["ff_hot"][0] == pytest.approx(100 * 0.05 / 2.05, rel=1e-9)


def write(folder, corner, sample, text):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_reads_run_folders(tmp_path):
    for sample in (1, 2, 3):
        write(tmp_path, "ss_cold", sample, f"gain_dev_pct = 0.1\nsample_gain_ua_per_v = {5.0 + sample / 100}\n")
    assert trim_spread.read(tmp_path, 3) == {"ss_cold": [5.01, 5.02, 5.03]}


def test_missing_sample_fails(tmp_path):
    for sample in (1, 3):
        write(tmp_path, "tt", sample, "sample_gain_ua_per_v = 5.0\n")
    with pytest.raises(Exception):
        trim_spread.read(tmp_path, 3)


def test_garbled_or_absent_input_fails(tmp_path, capsys):
    write(tmp_path, "tt", 1, "sample_gain_ua_per_v = five\n")
    with pytest.raises(Exception):
        trim_spread.read(tmp_path, 1)
    assert trim_spread.main([str(tmp_path / "absent")]) == 1
    with pytest.raises(ValueError):
        trim_spread.spreads({"tt": []})
    with pytest.raises(ValueError):
        trim_spread.spreads({"tt": [1.0, -1.0]})


def write_run(folder, samples, gains, untrimmed, corners=trim_spread.CORNERS):
    for corner in corners:
        for sample in range(1, samples + 1):
            write(folder, corner, sample, f"untrimmed_dev_pct = {untrimmed(sample)}\n"
                  f"sample_gain_ua_per_v = {gains(sample)}\n")


def test_main_passes_and_fails(tmp_path):
    write_run(tmp_path, 2, lambda sample: 5.0 + (sample - 1) * 0.05, lambda sample: 3.0 * (-1) ** sample)
    assert trim_spread.main([str(tmp_path), "--samples", "2"]) == 0
    (tmp_path / "tt_sample_2" / "command.log").write_text("untrimmed_dev_pct = 3\nsample_gain_ua_per_v = 5.3\n")
    assert trim_spread.main([str(tmp_path), "--samples", "2"]) == 1


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, 3, lambda sample: 5.0, lambda sample: sample, corners=("tt",))
    assert trim_spread.main([str(tmp_path), "--samples", "3"]) == 1
    with pytest.raises(ValueError, match="ss_cold, ff_hot"):
        trim_spread.check_drawn({"tt": [1.0, 2.0, 3.0]})


def test_samples_that_do_not_differ_fail(tmp_path):
    # 20 equal gains, as a run with no mismatch gives: trimmed spread 0 %, which proves nothing
    write_run(tmp_path, 20, lambda sample: 5.0, lambda sample: -1.2)
    assert trim_spread.main([str(tmp_path), "--samples", "20"]) == 1
    with pytest.raises(ValueError, match="do not differ"):
        trim_spread.check_drawn({corner: [0.1, 0.2, 0.1] for corner in trim_spread.CORNERS})


def test_untrimmed_sigma_known_answer():
    # deviations of -3, 0 and +3 % have a sample sigma of exactly 3 %
    assert trim_spread.untrimmed_sigma([-3.0, 0.0, 3.0]) == pytest.approx(3.0)
    assert trim_spread.untrimmed_sigma([3.0, 0.0, -3.0]) == pytest.approx(3.0)
    trim_spread.check_drawn({corner: [-3.0, 0.0, 3.0] for corner in trim_spread.CORNERS})
    with pytest.raises(ValueError):
        trim_spread.untrimmed_sigma([1.0])


def test_missing_untrimmed_figure_fails(tmp_path):
    for corner in trim_spread.CORNERS:
        for sample in (1, 2):
            write(tmp_path, corner, sample, "sample_gain_ua_per_v = 5.0\n")
    assert trim_spread.main([str(tmp_path), "--samples", "2"]) == 1

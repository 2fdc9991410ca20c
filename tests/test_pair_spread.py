import shutil
from pathlib import Path

import pytest

from eupax import pair_spread

CASES = Path(__file__).parent / "cases" / "trim_pair"


def sample_text(gain_a, gain_b, untrimmed_a, untrimmed_b, reference=5.0):
    values = {
        "gain_dev_pct_a": 100 * abs(gain_a / reference - 1),
        "gain_dev_pct_b": 100 * abs(gain_b / reference - 1),
        "trim_code_a": 17,
        "trim_code_b": 15,
        "sample_gain_a_ua_per_v": gain_a,
        "sample_gain_b_ua_per_v": gain_b,
        "untrimmed_dev_pct_a": untrimmed_a,
        "untrimmed_dev_pct_b": untrimmed_b,
        "transistor_runs": 3,
        "shared_reference_runs": 1,
    }
    values["gain_dev_pct"] = max(values["gain_dev_pct_a"], values["gain_dev_pct_b"])
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def write(folder, corner, sample, text):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "command.log").write_text(text)


def write_run(folder, samples, gains, untrimmed, corners=pair_spread.CORNERS):
    for corner in corners:
        for sample in range(1, samples + 1):
            write(folder, corner, sample, sample_text(*gains(sample), *untrimmed(sample)))


def spread_out(sample):
    return (3.0 * (-1) ** sample, -2.0 * (-1) ** sample + sample / 10)


def test_reads_a_real_sample():
    folder = CASES / "run"
    found, failures = pair_spread.collect(folder, 1, ("tt",))
    assert failures == []
    assert found["tt"][0]["sample_gain_b_ua_per_v"] == pytest.approx(5.19261)
    assert found["tt"][0]["untrimmed_dev_pct_a"] == pytest.approx(-1.16327)


def test_both_columns_are_members_of_the_run(tmp_path):
    # a at 5.0 and b at 5.2 in every sample: the mean is 5.1, so each column is 1/51 off it
    write_run(tmp_path, 3, lambda sample: (5.0, 5.2), spread_out)
    summary = pair_spread.judge(pair_spread.collect(tmp_path, 3)[0])
    assert summary["tt"]["columns"] == 6
    assert summary["tt"]["mean_ua_per_v"] == pytest.approx(5.1)
    assert summary["tt"]["mean_worst_pct"] == pytest.approx(100 / 51)
    assert summary["ff_hot"]["reference_worst_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("gains", [(4.85, 5.1), (5.1, 4.85)])
def test_worst_column_in_both_orders(tmp_path, gains):
    # one pair at 4.85 and 5.1 among pairs at 5.0: 3% below the mismatch-free column, 2.9% below the mean
    write_run(tmp_path, 4, lambda sample: gains if sample == 2 else (5.0, 5.0), spread_out)
    summary = pair_spread.judge(pair_spread.collect(tmp_path, 4)[0])
    mean = (6 * 5.0 + 4.85 + 5.1) / 8
    assert summary["tt"]["mean_worst_pct"] == pytest.approx(100 * (1 - 4.85 / mean))
    assert summary["tt"]["reference_worst_pct"] == pytest.approx(3.0)
    assert pair_spread.main([str(tmp_path), "--samples", "4"]) == 1


def test_bias_common_to_the_run_is_caught(tmp_path):
    # every column 1.5% low but one 1.9% high: each is within 2% of the mismatch-free column, but
    # the high one is more than 2% above the columns' mean
    write_run(tmp_path, 5, lambda sample: (5.095, 4.925) if sample == 1 else (4.925, 4.925), spread_out)
    assert pair_spread.main([str(tmp_path), "--samples", "5"]) == 1
    summary = pair_spread.judge(pair_spread.collect(tmp_path, 5)[0])
    assert summary["tt"]["reference_worst_pct"] < pair_spread.LIMIT_PCT
    assert summary["tt"]["mean_worst_pct"] > pair_spread.LIMIT_PCT


def test_passes_and_writes_the_note(tmp_path):
    write_run(tmp_path, 3, lambda sample: (5.0 + sample / 100, 5.0 - sample / 100), spread_out)
    note = tmp_path / "note.rst"
    assert pair_spread.main([str(tmp_path), "--samples", "3", "--note", str(note), "--commit", "abc1234"]) == 0
    text = note.read_text()
    assert "commit abc1234" in text
    assert "6 columns" in text
    assert "Every trimmed column lies within 2%" in text


def test_columns_of_a_pair_that_do_not_differ_fail(tmp_path):
    # samples differ, but the two columns of each sample are drawn alike
    write_run(tmp_path, 4, lambda sample: (5.0, 5.0), lambda sample: (sample - 2.5, sample - 2.5))
    assert pair_spread.main([str(tmp_path), "--samples", "4"]) == 1
    with pytest.raises(ValueError, match="columns of a pair do not differ"):
        pair_spread.judge(pair_spread.collect(tmp_path, 4)[0])


def test_samples_that_do_not_differ_fail(tmp_path):
    write_run(tmp_path, 4, lambda sample: (5.0, 5.0), lambda sample: (0.1, 0.1 + sample / 100))
    with pytest.raises(ValueError, match="do not differ"):
        pair_spread.judge(pair_spread.collect(tmp_path, 4)[0])


def test_fewer_samples_than_asked_fail(tmp_path):
    write_run(tmp_path, 3, lambda sample: (5.0, 5.0), spread_out)
    found, failures = pair_spread.collect(tmp_path, 4)
    assert len(failures) == 3
    note = tmp_path / "note.rst"
    assert pair_spread.main([str(tmp_path), "--samples", "4", "--note", str(note)]) == 1
    assert "ss_cold sample 4" in note.read_text()


def test_more_samples_than_asked_fail(tmp_path):
    write_run(tmp_path, 3, lambda sample: (5.0, 5.0), spread_out)
    assert sorted(pair_spread.collect(tmp_path, 2)[1]) == sorted(f"{corner} sample 3: more samples than the 2 asked for"
                                                                 for corner in pair_spread.CORNERS)


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path, 3, lambda sample: (5.0, 5.0), spread_out, corners=("tt",))
    assert pair_spread.main([str(tmp_path), "--samples", "3"]) == 1
    assert pair_spread.main([str(tmp_path), "--samples", "3", "--corners", "tt"]) == 0


def test_failed_sample_is_recorded(tmp_path):
    write_run(tmp_path, 2, lambda sample: (5.0, 5.0), spread_out)
    shutil.copy(CASES / "failed_command.log", tmp_path / "ff_hot_sample_2" / "command.log")
    found, failures = pair_spread.collect(tmp_path, 2)
    assert failures == ["ff_hot sample 2: ngspice failed in gain02.log"]
    note = tmp_path / "note.rst"
    assert pair_spread.main([str(tmp_path), "--samples", "2", "--note", str(note)]) == 1
    assert "ff_hot sample 2: ngspice failed in gain02.log" in note.read_text()


def test_garbled_or_absent_input_fails(tmp_path):
    write_run(tmp_path, 2, lambda sample: (5.0, 5.0), spread_out)
    garbled = sample_text(5.0, 5.0, 3.0, -2.0).replace("sample_gain_b_ua_per_v = 5.0", "sample_gain_b_ua_per_v = five")
    write(tmp_path, "tt", 1, garbled)
    assert len(pair_spread.collect(tmp_path, 2)[1]) == 1
    assert pair_spread.main([str(tmp_path / "absent")]) == 1
    note = tmp_path / "absent.rst"
    assert pair_spread.main([str(tmp_path / "absent"), "--note", str(note)]) == 1
    assert "is missing" in " ".join(note.read_text().split())

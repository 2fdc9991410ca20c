import pytest

from eupax import crossings, figures

CORNERS = {"cold": "slow and cold", "hot": "fast and hot"}
TABLE = (
    crossings.Figure("amp_op", "headroom_mv", "Headroom, mV", "at least 50", low=50),
    crossings.Figure("noise", "read_noise_uv", "Read noise, uV", "at most 800", high=800, log="post.log"),
)


def write_runs(folder, values):
    for (bench, name, corner), value in values.items():
        run = folder / bench / corner
        run.mkdir(parents=True, exist_ok=True)
        log = run / ("post.log" if bench == "noise" else "run.log")
        with log.open("a") as output:
            output.write(f"{name} = {value}\n")


def values(headroom_cold=60.0, headroom_hot=70.0, noise_cold=600.0, noise_hot=700.0):
    return {("amp_op", "headroom_mv", "cold"): headroom_cold, ("amp_op", "headroom_mv", "hot"): headroom_hot,
            ("noise", "read_noise_uv", "cold"): noise_cold, ("noise", "read_noise_uv", "hot"): noise_hot}


def test_collect_reads_each_corner(tmp_path):
    write_runs(tmp_path, values())
    found = crossings.collect(tmp_path, CORNERS, TABLE)
    assert found[("amp_op", "headroom_mv")] == {"cold": 60.0, "hot": 70.0}
    assert found[("noise", "read_noise_uv")] == {"cold": 600.0, "hot": 700.0}


def test_all_met(tmp_path):
    write_runs(tmp_path, values())
    text = crossings.document(crossings.collect(tmp_path, CORNERS, TABLE), CORNERS, TABLE)
    assert "**" not in text
    assert "Every figure meets its limit at every crossing." in text
    assert "     - 60" in text and "     - 700" in text


@pytest.mark.parametrize("changes, label, corner", [
    ({"headroom_cold": 40.0}, "Headroom, mV", "cold"),
    ({"headroom_hot": 40.0}, "Headroom, mV", "hot"),
    ({"noise_cold": 900.0}, "Read noise, uV", "cold"),
    ({"noise_hot": 900.0}, "Read noise, uV", "hot"),
])
def test_a_miss_is_marked_in_either_corner(tmp_path, changes, label, corner):
    write_runs(tmp_path, values(**changes))
    text = crossings.document(crossings.collect(tmp_path, CORNERS, TABLE), CORNERS, TABLE)
    assert text.count("**") == 2
    assert f"{label} at {corner}" in text


def test_limits_are_inclusive():
    assert not crossings.missed(TABLE[0], 50.0)
    assert crossings.missed(TABLE[0], 49.99)
    assert not crossings.missed(TABLE[1], 800.0)
    assert crossings.missed(TABLE[1], 800.01)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, {key: value for key, value in values().items() if key[2] != "hot" or key[0] != "noise"})
    with pytest.raises(figures.MissingFigure):
        crossings.collect(tmp_path, CORNERS, TABLE)


def test_garbled_value_fails(tmp_path):
    write_runs(tmp_path, values() | {("amp_op", "headroom_mv", "hot"): "7O.0"})
    with pytest.raises(figures.MissingFigure):
        crossings.collect(tmp_path, CORNERS, TABLE)


def test_main_fails_without_runs(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "absent"), str(tmp_path / "crossings.rst"), "--commit", "abc1234"]) == 1
    assert "cannot write" in capsys.readouterr().out
    assert not (tmp_path / "crossings.rst").exists()


def test_heading_names_the_commit(tmp_path):
    write_runs(tmp_path, values())
    text = crossings.document(crossings.collect(tmp_path, CORNERS, TABLE), CORNERS, TABLE, commit="abc1234")
    assert "on the schematic, at commit abc1234." in text

import math

import numpy
import pytest

from eupax import figures, noise_post

T = 2.4e-6
BOLTZMANN = 1.380649e-23
GM_SIG = 50e-6
GM_OUT = 40e-6
GAIN = 20e-6
ADC_OHM = 100.0
CAP_SIG = 4e-12
CAP_OUT = 3e-12
TEMPERATURE = 27.0

# the grids of the deck
LOW_GRID = numpy.logspace(0, 5, 101)
HIGH_GRID = numpy.linspace(1e5, 1e7, 199)
READ_GRID = numpy.logspace(0, 7, 141)

MTR = "onoise.m.xcol.xpix.xmtr.msky130_fd_pr__pfet_01v8_lvt.id"
AMP = "onoise.m.xcol.xamp.xmin1.msky130_fd_pr__nfet_01v8.1overf"
KEEP = "onoise.m.xcol.xamp.xmkeep.msky130_fd_pr__pfet_01v8_lvt.id"
SIGSTORE = "onoise.m.xcol.xmem.xsigstore.msky130_fd_pr__pfet_01v8_lvt.id"
SIGSTOREB = "onoise.m.xcol.xmem.xsigstoreb.msky130_fd_pr__pfet_01v8_lvt.id"
OUTSTORE = "onoise.m.xcol.xmem.xoutstore.msky130_fd_pr__nfet_01v8_lvt.id"
OUTSTOREB = "onoise.m.xcol.xmem.xoutstoreb.msky130_fd_pr__nfet_01v8_lvt.id"
ARTEFACTS = ("onoise_rpdhold_thermal", "onoise_rsighold_thermal", "onoise_rsigholdb_thermal",
             "onoise_routhold_thermal", "onoise_routholdb_thermal", "onoise_rholdn_thermal",
             "onoise_rholdp_thermal", "onoise_rlatch_thermal", "onoise_r.xadc.radc_thermal",
             "onoise_d.xpd.xd.dsky130_fd_pr__diode_pw2nd_05v5_id")

# current PSDs of the sources, A^2/Hz
S_MTR = 1.25e-24  # white, equal at both samples
K_AMP = 3e-19  # flicker, 9 K/f at the signal sample and 4 K/f at the reset sample
S_KEEP = 0.5e-24  # white, at the signal sample only
S_LIVE = 1e-24  # held signal memory in the reset sample
S_READ = 2e-24  # output memory in the read phase
LOUD = 1e-12  # what must be left out


def parent(name):
    return name.rsplit(".", 1)[0] if name.startswith("onoise.m.") else name.rsplit("_", 1)[0]


def write_spectrum(path, frequency, densities):
    """A wrdata file as ngspice writes it: every generator, each device's total and the output total."""
    columns = {"frequency": frequency, "inoise_spectrum": numpy.zeros_like(frequency)}
    totals = {}
    for name, density in densities.items():
        totals[parent(name)] = totals.get(parent(name), 0) + density ** 2
    columns |= {name: numpy.sqrt(power) for name, power in totals.items()}
    columns |= densities
    columns["onoise_spectrum"] = numpy.sqrt(sum(density ** 2 for density in densities.values()))
    names = ["frequency"] + list(columns)
    rows = [" ".join(f"{columns[name][index]:.9e}" for name in names) for index in range(len(frequency))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def sample_densities(frequency, point, scale):
    """Output voltage densities in V/sqrt(Hz) at the memory gate of the signal or reset sample."""
    loud = numpy.full_like(frequency, math.sqrt(LOUD))
    gm = GM_SIG if point == "shs" else GM_OUT
    flicker = 9 if point == "shs" else 4
    densities = {MTR: numpy.full_like(frequency, math.sqrt(S_MTR)) * scale / gm,
                 AMP: numpy.sqrt(flicker * K_AMP / frequency) * scale / gm,
                 KEEP: numpy.full_like(frequency, math.sqrt(S_KEEP if point == "shs" else 0)) * scale / gm,
                 SIGSTORE: loud if point == "shs" else numpy.full_like(frequency, math.sqrt(S_LIVE)) * scale / gm,
                 SIGSTOREB: loud if point == "shs" else numpy.zeros_like(frequency),
                 OUTSTORE: loud if point == "shr" else numpy.zeros_like(frequency),
                 OUTSTOREB: loud if point == "shr" else numpy.zeros_like(frequency)}
    return densities | {name: loud for name in ARTEFACTS}


# The column's subcircuits as the run's cells.spice gives them: only the devices the sources sit on,
# each with its drain, gate, source and bulk.
CELLS = """* cells
.subckt pixel pd rst vrst vref2 sense gate col vss
xmtr sense pd vref2 vref2 sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
xmsel col gate sense vref2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
.ends pixel
.subckt vsd_amp vdd vss en shs ib_amp vref1t sense gate
xmin1 diode sense tail vss sky130_fd_pr__nfet_01v8 w=54 l=0.5
xmkeep sense pbiash vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=18 l=2
.ends vsd_amp
.subckt mirror col out gsel vdd vss
.ends mirror
.subckt cds_memory vdd vss en shs shr rd gsel ib_ped cds iout
xsigstore sigdrain siggate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4
xsigstoreb sigdrain siggateb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4
xoutstore outdrain outgate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4
xoutstoreb outdrain outgateb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4
.ends cds_memory
.subckt trim_string vdd vss en ib_dac vref1 top s1
xr0 top s1 vss sky130_fd_pr__res_high_po w=1.41 l=3.15
.ends trim_string
.subckt trim_taps vdd vref1t tap_n0 t0
xsw0 vref1t tap_n0 t0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends trim_taps
"""


def write_run(folder, scales=None, cells=CELLS):
    scales = scales or {"dark": 1.0, "full": 1.0}
    (folder / "cells.spice").write_text(cells)
    log = [f"adc_ohm = {ADC_OHM}", "vsd_setting_mv = 120"]
    for light, scale in scales.items():
        # the pixel's own gain, k dIpix/dpd, differs from the gain at iout, which refers the noise
        log += [f"pixel_gain_us_{light} = {1.05 * GAIN * 1e6}", f"iout_gain_us_{light} = {GAIN * 1e6}",
                f"vsd_shs_mv_{light} = 119.6", f"vsd_shr_mv_{light} = 120.3",
                f"hold_error_sig_mv_{light} = -0.004", f"hold_error_out_mv_{light} = 0.001",
                f"gm_sig_us_{light} = {GM_SIG * 1e6}",
                f"gm_out_us_{light} = {GM_OUT * 1e6}", f"cap_sig_pf_{light} = {CAP_SIG * 1e12}",
                f"cap_out_pf_{light} = {CAP_OUT * 1e12}"]
        for point in ("shs", "shr"):
            write_spectrum(folder / f"noise_{light}_{point}_low.txt", LOW_GRID, sample_densities(LOW_GRID, point, scale))
            write_spectrum(folder / f"noise_{light}_{point}_high.txt", HIGH_GRID, sample_densities(HIGH_GRID, point, scale))
        read = {OUTSTORE: numpy.full_like(READ_GRID, math.sqrt(S_READ)) * scale * ADC_OHM}
        read |= {name: numpy.full_like(READ_GRID, math.sqrt(LOUD)) for name in ARTEFACTS}
        write_spectrum(folder / f"noise_{light}_rd.txt", READ_GRID, read)
    (folder / "run.log").write_text("\n".join(log) + "\n")


def expected_variances(scale):
    """Each source's output variance in A^2, worked out apart from the code under test."""
    low, high = 1.0, 1e7
    mtr = 2 * S_MTR * ((high - low) - (math.sin(2 * math.pi * high * T) - math.sin(2 * math.pi * low * T)) / (2 * math.pi * T))
    fine = numpy.logspace(0, 7, 2_000_001)
    amp = numpy.trapezoid(K_AMP / fine * (9 + 4 - 2 * 6 * numpy.cos(2 * math.pi * fine * T)), fine)
    ktc = BOLTZMANN * (TEMPERATURE + 273.15) * (GM_SIG ** 2 / CAP_SIG + GM_OUT ** 2 / CAP_OUT)
    return {"mtr": scale ** 2 * mtr, "loop": scale ** 2 * amp, "mirror": scale ** 2 * S_KEEP * (high - low),
            "memory": scale ** 2 * S_LIVE * (high - low) + ktc, "read": scale ** 2 * S_READ * (high - low), "ktc": ktc}


def referred(variance):
    return math.sqrt(variance) / GAIN * 1e6


def test_known_answer(tmp_path):
    write_run(tmp_path)
    found = noise_post.read_noise(tmp_path, TEMPERATURE)
    expected = expected_variances(1.0)
    total = sum(value for name, value in expected.items() if name != "ktc")
    assert found["read_noise_uv_full"] == pytest.approx(referred(total), rel=5e-3)
    assert found["read_noise_uv"] == pytest.approx(referred(total), rel=5e-3)
    assert found["mtr_uv_full"] == pytest.approx(referred(expected["mtr"]), rel=2e-3)
    assert found["loop_uv_full"] == pytest.approx(referred(expected["loop"]), rel=5e-3)
    assert found["mirror_uv_full"] == pytest.approx(referred(expected["mirror"]), rel=2e-3)
    assert found["memory_uv_full"] == pytest.approx(referred(expected["memory"]), rel=2e-3)
    assert found["memory_ktc_uv_full"] == pytest.approx(referred(expected["ktc"]), rel=1e-6)
    assert found["read_phase_uv_full"] == pytest.approx(referred(expected["read"]), rel=2e-3)
    assert found["other_uv_full"] == 0


def test_point_totals(tmp_path):
    write_run(tmp_path)
    found = noise_post.read_noise(tmp_path, TEMPERATURE)
    band = 1e7 - 1
    signal = S_MTR * band + 9 * K_AMP * math.log(1e7) + S_KEEP * band
    reset = S_MTR * band + 4 * K_AMP * math.log(1e7) + S_LIVE * band
    assert found["signal_sample_uv_dark"] == pytest.approx(referred(signal), rel=5e-3)
    assert found["reset_sample_uv_dark"] == pytest.approx(referred(reset), rel=5e-3)


@pytest.mark.parametrize("scales, worst", [({"dark": 1.5, "full": 1.0}, "dark"), ({"dark": 1.0, "full": 1.5}, "full")])
def test_worst_light_in_both_orders(tmp_path, scales, worst):
    write_run(tmp_path, scales)
    found = noise_post.read_noise(tmp_path, TEMPERATURE)
    assert found["read_noise_uv_dark"] != pytest.approx(found["read_noise_uv_full"], rel=0.05)
    assert found["read_noise_uv"] == found[f"read_noise_uv_{worst}"]
    assert found["read_noise_uv"] == max(found["read_noise_uv_dark"], found["read_noise_uv_full"])


def test_leaves_and_groups():
    names = ["onoise_rref1", "onoise_rref1_thermal", "onoise_rref1_1overf", "onoise_rref10", "onoise_rref10_thermal",
             "onoise.m.xcol.xamp.xmkeep.msky130_fd_pr__pfet_01v8_lvt", "onoise.m.xcol.xamp.xmkeep.msky130_fd_pr__pfet_01v8_lvt.id",
             "onoise_r.xcol.xdac.xr1.rbody", "onoise_r.xcol.xdac.xr1.rbody_thermal", "onoise_spectrum", "inoise_spectrum"]
    paths = noise_post.leaves(names)
    assert paths == {"onoise_rref1_thermal": "rref1", "onoise_rref1_1overf": "rref1", "onoise_rref10_thermal": "rref10",
                     "onoise.m.xcol.xamp.xmkeep.msky130_fd_pr__pfet_01v8_lvt.id": "xcol.xamp.xmkeep.msky130_fd_pr__pfet_01v8_lvt",
                     "onoise_r.xcol.xdac.xr1.rbody_thermal": "xcol.xdac.xr1.rbody"}



def test_groups_from_the_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    cells = noise_post.read_cells(tmp_path / "cells.spice")
    assert cells["vsd_amp"]["xmkeep"] == ["sense", "pbiash", "vdd", "vdd"]
    assert noise_post.group("xcol.xamp.xmkeep.msky130_fd_pr__pfet_01v8_lvt", cells) == "mirror"
    assert noise_post.group("xcol.xamp.xmin1.msky130_fd_pr__nfet_01v8", cells) == "loop"
    assert noise_post.group("xcol.xpix.xmtr.msky130_fd_pr__pfet_01v8_lvt", cells) == "mtr"
    assert noise_post.group("xcol.xpix.xmsel.msky130_fd_pr__pfet_01v8_lvt", cells) == "mirror"
    assert noise_post.group("xcol.xmem.xsigstore.msky130_fd_pr__pfet_01v8_lvt", cells) == "memory"
    assert noise_post.group("xcol.xdac.xstring.xr0.rbody", cells) == "loop"
    assert noise_post.group("xcol.xdac.xtaps.xsw0.msky130_fd_pr__pfet_01v8", cells) == "loop"
    with pytest.raises(ValueError):
        noise_post.group("xcol.xdac.xtaps.xsw9.msky130_fd_pr__pfet_01v8", cells)
    assert noise_post.group("rref10", cells) == "other"
    assert noise_post.group("rref1", cells) == "loop"
    with pytest.raises(ValueError):
        noise_post.group("xcol.xamp.xnothere.msky130_fd_pr__nfet_01v8", cells)


def test_extracted_names_are_grouped_by_their_nets(tmp_path):
    # Extraction numbers the devices; the sampling devices and the groups follow their gates.
    order = ("xmtr", "xmsel", "xmin1", "xmkeep", "xsigstoreb", "xsigstore", "xoutstoreb", "xoutstore")
    renamed = CELLS
    for index, name in enumerate(order):
        renamed = renamed.replace(f"{name} ", f"x{index} ")
    write_run(tmp_path, cells=renamed)
    for path in tmp_path.glob("noise_*.txt"):
        text = path.read_text()
        for index, name in enumerate(order):
            text = text.replace(f".{name}.", f".x{index}.")
        path.write_text(text)
    found = noise_post.read_noise(tmp_path, TEMPERATURE)
    plain_folder = tmp_path / "plain"
    plain_folder.mkdir()
    write_run(plain_folder)
    plain = noise_post.read_noise(plain_folder, TEMPERATURE)
    assert found["read_noise_uv"] == pytest.approx(plain["read_noise_uv"], rel=1e-9)
    assert found["mtr_uv_full"] == pytest.approx(plain["mtr_uv_full"], rel=1e-9)
    assert found["mirror_uv_full"] == pytest.approx(plain["mirror_uv_full"], rel=1e-9)


def test_missing_netlist_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(figures.MissingFigure):
        noise_post.read_noise(tmp_path, TEMPERATURE)


def test_missing_spectrum_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "noise_full_rd.txt").unlink()
    assert noise_post.main(["--folder", str(tmp_path), "--temperature", "27"]) == 1
    assert "Error" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith("gm_out_us_dark")))
    assert noise_post.main(["--folder", str(tmp_path), "--temperature", "27"]) == 1


@pytest.mark.parametrize("damage", ["number", "short row", "header", "total"])
def test_garbled_spectrum_fails(tmp_path, damage):
    write_run(tmp_path)
    path = tmp_path / "noise_dark_shr_high.txt"
    lines = path.read_text().split("\n")
    if damage == "number":
        lines[5] = lines[5].replace("e", "x", 3)
    elif damage == "short row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "header":
        lines[0] = lines[0].replace("onoise_spectrum", "total")
    else:
        names = lines[0].split()
        column = names.index("onoise_spectrum")
        for index in range(1, len(lines) - 1):
            row = lines[index].split()
            row[column] = f"{2 * float(row[column]):e}"
            lines[index] = " ".join(row)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        noise_post.read_noise(tmp_path, TEMPERATURE)


def test_renamed_hold_fails(tmp_path):
    # An artefact that cannot be found would be summed as a noise source.
    write_run(tmp_path)
    path = tmp_path / "noise_full_shs_low.txt"
    path.write_text(path.read_text().replace("rsighold", "rholdsig"))
    with pytest.raises(ValueError):
        noise_post.read_noise(tmp_path, TEMPERATURE)


def test_missing_sampling_half_fails(tmp_path):
    # At x2 both halves of a memory sample; a run without the second one cannot be judged.
    write_run(tmp_path, cells=CELLS.replace("xoutstoreb outdrain outgateb", "xoutstoreb outdrain outgate"))
    with pytest.raises(ValueError):
        noise_post.read_noise(tmp_path, TEMPERATURE)


def test_without_temperature_or_folder_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main([]) == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise_post.main([]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert noise_post.main([]) == 1


def rewrite(folder, name, value):
    log = folder / "run.log"
    lines = [line for line in log.read_text().split("\n") if not line.startswith(f"{name} =")]
    log.write_text("\n".join(lines + [f"{name} = {value}", ""]))


def test_gain_at_iout_refers_the_noise(tmp_path):
    write_run(tmp_path)
    base = noise_post.read_noise(tmp_path, TEMPERATURE)
    rewrite(tmp_path, "iout_gain_us_full", 2 * GAIN * 1e6)
    halved = noise_post.read_noise(tmp_path, TEMPERATURE)
    assert halved["read_noise_uv_full"] == pytest.approx(base["read_noise_uv_full"] / 2, rel=1e-9)
    assert halved["column_gain_us_full"] == pytest.approx(2 * GAIN * 1e6)
    rewrite(tmp_path, "iout_gain_us_full", -GAIN * 1e6)
    with pytest.raises(ValueError):
        noise_post.read_noise(tmp_path, TEMPERATURE)


@pytest.mark.parametrize("name, value", [("vsd_shs_mv_dark", 121.2), ("vsd_shr_mv_full", 118.8),
                                         ("hold_error_sig_mv_full", 0.06), ("hold_error_out_mv_dark", -0.06)])
def test_points_off_their_setting_fail(tmp_path, name, value):
    write_run(tmp_path)
    rewrite(tmp_path, name, value)
    with pytest.raises(ValueError):
        noise_post.read_noise(tmp_path, TEMPERATURE)
    assert noise_post.main(["--folder", str(tmp_path), "--temperature", "27"]) == 1


def test_points_within_their_setting_pass(tmp_path):
    write_run(tmp_path)
    rewrite(tmp_path, "vsd_shs_mv_dark", 120.95)
    rewrite(tmp_path, "hold_error_sig_mv_full", -0.045)
    noise_post.read_noise(tmp_path, TEMPERATURE)


def test_missing_check_figure_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith("vsd_setting_mv")))
    with pytest.raises(figures.MissingFigure):
        noise_post.read_noise(tmp_path, TEMPERATURE)

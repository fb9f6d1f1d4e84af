import math

import numpy as np
import pytest

from sikquad import measure, plots, spice
from support import write_ac

AMPLITUDES = (10, 20, 35, 50, 70, 100)


def folder(run, bench, name):
    path = run / "spec" / bench / name
    path.mkdir(parents=True)
    return path


def biquad(freq, f0, q=0.707, gain=-0.93):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


def startup_table(path, tau=0.5e-6, final=(60e-6, -55e-6), start=10e-6, end=40e-6):
    time = np.linspace(0, end, 4001)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    columns = [time, final[0] * rise, time, final[1] * rise, time, -1.3e-3 * rise]
    np.savetxt(path, np.column_stack(columns))


def thd_log(path, code=31, scale=1.0, order=AMPLITUDES):
    lines = [f"code = {code}"]
    for name, factor in (("lo", 1.0), ("hi", 2.0)):
        lines += [f"thd_pct_{name}_{a}ua = {scale * factor * (a / 50) ** 2:.4f}" for a in order]
    path.write_text("\n".join(lines) + "\n")


def complete_run(run):
    freq = np.geomspace(1e4, 3e8, 200)
    for corner, code in (("tt", 31), ("ss_cold", 50), ("ff_hot", 14)):
        trim = folder(run, "trim", f"{corner}_temp_27")
        (trim / "command.log").write_text(f"exponent_n = 0.78\ncode = {code}\nf0_lo_err_pct = 0.2\n")
        write_ac(trim / f"lo_c{code}.txt", freq, biquad(freq, 2e6))
        write_ac(trim / f"hi_c{code}.txt", freq, biquad(freq, 8e6))
        thd_log(folder(run, "thd_amplitude", corner) / "command.log", code)
        startup_table(folder(run, "startup", corner) / "startup.txt")
    noise_freq = np.geomspace(1e3, 25e6, 200)
    density = 20e-9 / np.sqrt(1 + (noise_freq / 8e6) ** 4)
    np.savetxt(folder(run, "noise", "tt") / "noise_density.txt", np.column_stack([noise_freq, density]))


# RUN FOLDERS

def test_run_folder_finds_plain_and_27c_folders(tmp_path):
    plain = folder(tmp_path, "startup", "ss_cold")
    held = folder(tmp_path, "trim", "ss_cold_temp_27")
    assert plots.run_folder(tmp_path, "startup", "ss_cold") == plain
    assert plots.run_folder(tmp_path, "trim", "ss_cold") == held


def test_run_folder_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="did not run"):
        plots.run_folder(tmp_path, "trim", "tt")
    folder(tmp_path, "trim", "tt_temp_27")
    with pytest.raises(plots.PlotError, match="neither"):
        plots.run_folder(tmp_path, "trim", "ff_hot")


def test_run_folder_takes_no_other_corner_or_sample(tmp_path):
    folder(tmp_path, "startup", "ss_cold_rc_low")
    folder(tmp_path, "startup", "tt_sample_1")
    for corner in ("ss_cold", "tt"):
        with pytest.raises(plots.PlotError):
            plots.run_folder(tmp_path, "startup", corner)


def test_run_folder_two_candidates_fail(tmp_path):
    folder(tmp_path, "trim", "tt")
    folder(tmp_path, "trim", "tt_temp_27")
    with pytest.raises(plots.PlotError, match="both"):
        plots.run_folder(tmp_path, "trim", "tt")


# LOGS

def test_figures_in_order_and_other_lines_skipped(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ngspice done\nq = 0.68\ncode = 14\nq = 0.74\n\n")
    assert plots.figures(log) == {"q": [0.68, 0.74], "code": [14.0]}


def test_figures_garbled_or_missing_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.figures(tmp_path / "command.log")
    log = tmp_path / "command.log"
    for text in ("code = 1x\n", "thd_pct_lo_10ua = \n", "code = nan\n", "q = inf\n"):
        log.write_text(text)
        with pytest.raises(plots.PlotError):
            plots.figures(log)


def test_trimmed_code(tmp_path):
    assert plots.trimmed_code({"code": [63.0]}, "log") == 63
    assert plots.trimmed_code({"code": [0.0]}, "log") == 0
    for found in ({}, {"code": [12.0, 13.0]}, {"code": [12.5]}, {"code": [64.0]}, {"code": [-1.0]}):
        with pytest.raises(plots.PlotError):
            plots.trimmed_code(found, "log")


def test_thd_sweep_sorted_whatever_the_printed_order(tmp_path):
    log = tmp_path / "command.log"
    for order in (AMPLITUDES, AMPLITUDES[::-1]):
        thd_log(log, order=order)
        sweep = plots.thd_sweep(plots.figures(log), log)
        for name, factor in (("lo", 1.0), ("hi", 2.0)):
            amplitudes, values = sweep[name]
            assert list(amplitudes) == list(AMPLITUDES)
            assert values == pytest.approx([factor * (a / 50) ** 2 for a in AMPLITUDES], abs=1e-4)
    assert sweep["hi"][1][3] == pytest.approx(2.0)


@pytest.mark.parametrize("extra", [
    "thd_pct_lo_120ua = 3.0",   # one range only
    "thd_pct_lo_10ua = 0.1",    # printed twice
    "thd_pct_lo_x_ua = 1.0",    # garbled name
    "thd_pct_mid_10ua = 1.0",   # no such range
    "thd_pct_lo_5ua = -0.1\nthd_pct_hi_5ua = 0.1",
])
def test_thd_sweep_garbled_fails(tmp_path, extra):
    log = tmp_path / "command.log"
    thd_log(log)
    log.write_text(log.read_text() + extra + "\n")
    with pytest.raises(plots.PlotError):
        plots.thd_sweep(plots.figures(log), log)


def test_thd_sweep_needs_two_amplitudes(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 31\nthd_pct_lo_50ua = 0.5\nthd_pct_hi_50ua = 0.6\n")
    with pytest.raises(plots.PlotError, match="fewer than two"):
        plots.thd_sweep(plots.figures(log), log)
    log.write_text("code = 31\nthd_pct = 0.5\nthd_pct = 0.6\n")
    with pytest.raises(plots.PlotError):
        plots.thd_sweep(plots.figures(log), log)


# TABLES AND THE SETTLE MARKER

def test_settle_point_of_an_exponential(tmp_path):
    startup_table(tmp_path / "startup.txt", tau=0.5e-6)
    time, source, sink = plots.startup_currents(tmp_path / "startup.txt")
    assert source[-1] == pytest.approx(60e-6, rel=1e-9)
    assert sink[-1] == pytest.approx(55e-6, rel=1e-9)
    for current in (source, sink):
        after_ramp, at, level = plots.settle_point(time, current)
        # 1% of the final value is reached tau ln(100) after the ramp, to one 7.5 ns sample
        assert after_ramp == pytest.approx(0.5e-6 * math.log(100), abs=10e-9)
        assert at == pytest.approx(10e-6 + after_ramp)
        assert level == pytest.approx(0.99 * current[-1], rel=2e-4)


def test_settle_point_slower_tau_is_later(tmp_path):
    results = []
    for tau in (0.3e-6, 0.9e-6):
        startup_table(tmp_path / "startup.txt", tau=tau)
        time, source, _ = plots.startup_currents(tmp_path / "startup.txt")
        results.append(plots.settle_point(time, source)[0])
    assert results[1] == pytest.approx(3 * results[0], rel=0.01)


def test_settle_point_of_a_late_step(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    current = np.where(time < 13e-6, 50e-6, 60e-6)
    after_ramp, at, _ = plots.settle_point(time, current)
    assert after_ramp == pytest.approx(3e-6, abs=20e-9)
    assert at == pytest.approx(13e-6, abs=20e-9)


def test_settle_point_never_started_fails():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(plots.PlotError, match="did not start"):
        plots.settle_point(time, np.full_like(time, 0.2e-6))


def test_startup_table_garbled_fails(tmp_path):
    path = tmp_path / "startup.txt"
    with pytest.raises(spice.SpiceError):
        plots.startup_currents(path)
    path.write_text("0 1e-6 0 -1e-6 0 -1e-3\n1e-6 2e-6 1e-6 -2e-6 1e-6\n")
    with pytest.raises(spice.SpiceError):
        plots.startup_currents(path)
    path.write_text("0 1e-6 0 -1e-6 0 -1e-3\n1e-6 2e-6 2e-6 -2e-6 1e-6 -1e-3\n")
    with pytest.raises(plots.PlotError, match="time columns"):
        plots.startup_currents(path)
    path.write_text("0 1e-6 0 -1e-6 0 -1e-3\n1e-6 2e-6 1e-6 -2e-6 2e-6 -1e-3\n")
    with pytest.raises(plots.PlotError, match="time columns"):
        plots.startup_currents(path)
    path.write_text("0 1e-6 0 -1e-6 0 -1e-3\n1e-6 2e-6 1e-6 -2e-6x 1e-6 -1e-3\n")
    with pytest.raises(spice.SpiceError):
        plots.startup_currents(path)


def test_noise_density_garbled_fails(tmp_path):
    path = tmp_path / "noise_density.txt"
    path.write_text("1e3 2e-8\n1e4\n")
    with pytest.raises(spice.SpiceError):
        plots.noise_density(path)
    path.write_text("1e3 2e-8\n1e4 -2e-8\n")
    with pytest.raises(plots.PlotError, match="negative"):
        plots.noise_density(path)
    path.write_text("1e4 2e-8\n1e3 2e-8\n")
    with pytest.raises(plots.PlotError, match="rise"):
        plots.noise_density(path)


def test_band_noise_of_a_flat_density(tmp_path):
    freq = np.geomspace(1e3, 25e6, 100)
    path = tmp_path / "noise_density.txt"
    np.savetxt(path, np.column_stack([freq, np.full_like(freq, 10e-9)]))
    freq, density = plots.noise_density(path)
    rms = measure.integrated_rms(freq, density, *plots.NOISE_BAND)
    assert rms == pytest.approx(10e-9 * math.sqrt(20e6 - 1e3), rel=1e-3)


def test_gain_table_garbled_fails(tmp_path):
    path = tmp_path / "lo_c31.txt"
    path.write_text("1e4 1 1e4 0\n2e4 1 2e4\n")
    with pytest.raises(spice.SpiceError):
        plots.read_gain(path)
    path.write_text("1e4 1 1e4 0\n2e4 1 3e4 0\n")
    with pytest.raises(spice.SpiceError):
        plots.read_gain(path)


# WHOLE PLOTS

@pytest.mark.parametrize("name", sorted(plots.PLOTS))
def test_each_plot_is_written_small(tmp_path, name):
    run = tmp_path / "run"
    complete_run(run)
    out = tmp_path / "doc" / f"{name}.png"
    assert plots.main(["plots", name, str(run), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000


@pytest.mark.parametrize("name, missing", [
    ("response", "spec/trim/ff_hot_temp_27/hi_c14.txt"),
    ("response", "spec/trim/ss_cold_temp_27/lo_c50.txt"),
    ("response", "spec/trim/tt_temp_27/command.log"),
    ("thd", "spec/thd_amplitude/ss_cold"),
    ("noise", "spec/noise/tt/noise_density.txt"),
    ("startup", "spec/startup/ff_hot/startup.txt"),
    ("startup", "spec/startup"),
])
def test_a_missing_folder_or_table_fails_and_writes_nothing(tmp_path, capsys, name, missing):
    run = tmp_path / "run"
    complete_run(run)
    target = run / missing
    if target.is_dir():
        for path in sorted(target.rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        target.rmdir()
    else:
        target.unlink()
    out = tmp_path / f"{name}.png"
    assert plots.main(["plots", name, str(run), str(out)]) == 1
    assert not out.exists()
    assert "plots " + name in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    run = tmp_path / "run"
    complete_run(run)
    (run / "spec/startup/tt/startup.txt").write_text("0 1e-6 0\n")
    assert plots.main(["plots", "startup", str(run), str(tmp_path / "s.png")]) == 1
    (run / "spec/thd_amplitude/ff_hot/command.log").write_text("code = 14\nthd_pct_lo_10ua = 0.1x\n")
    assert plots.main(["plots", "thd", str(run), str(tmp_path / "t.png")]) == 1


def test_usage():
    assert plots.main(["plots"]) == 2
    assert plots.main(["plots", "bode", "run", "out.png"]) == 2

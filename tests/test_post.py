import math

import numpy as np
import pytest

from sikquad import measure, post, spice
from support import figures, write_ac


FREQ = np.geomspace(1e4, 3e8, 300)
S = 2j * np.pi * FREQ


def biquad(f0, q=0.7, gain=-0.93, pole=57e6):
    w0 = 2 * np.pi * f0
    return gain / ((S / w0) ** 2 + S / (w0 * q) + 1) / (1 + S / (2 * np.pi * pole))


def bump(peak, centre, q=5.0):
    """Band-pass term: `peak` at `centre`, real there."""
    x = S / (2 * np.pi * centre)
    return peak * (x / q) / (1 + x / q + x**2)


def write_lpf(folder, current, voltage, current_hi, voltage_hi):
    write_ac(folder / "lpf_ac.txt", FREQ, current, voltage)
    write_ac(folder / "lpf_ac_hi.txt", FREQ, current_hi, voltage_hi)


def least_db_exact(response, f0, points=200001):
    """Least attenuation of a response function, on a grid far finer than the sweep's."""
    freq = np.geomspace(10 * f0, 300e6, points)
    db = 20 * np.log10(np.abs(response(2j * np.pi * freq)))
    k = np.argmax(db)
    return 20 * np.log10(abs(response(2j * np.pi * FREQ[0]))) - db[k], freq[k]


def test_lpf_figures(tmp_path, capsys):
    current, current_hi = biquad(2.1e6), biquad(8.4e6)
    voltage = current * 1.9e3 / (1 + S / (2 * np.pi * 36e6))
    voltage_hi = current_hi * 1.9e3 / (1 + S / (2 * np.pi * 36e6))
    write_lpf(tmp_path, current, voltage, current_hi, voltage_hi)
    post.lpf(tmp_path)
    got = figures(capsys)
    assert got["f0_mid_err_pct"][0] == pytest.approx(5.0, abs=0.02)
    assert got["q_mid"][0] == pytest.approx(0.7, rel=0.002)
    assert got["pole_mhz"][0] == pytest.approx(36.0, rel=0.01)
    assert 38 < got["stop_db"][0] < 45
    assert got["f0_hi_mhz"][0] == pytest.approx(8.4, rel=0.002)
    # no floor: the response falls all the way, so the least attenuation is at 10 f0
    assert got["stop_min_mhz_lo"][0] == pytest.approx(21.0, rel=0.003)
    assert got["stop_min_mhz_hi"][0] == pytest.approx(84.0, rel=0.003)
    assert got["stop_min_db"] == [min(got["stop_min_db_lo"][0], got["stop_min_db_hi"][0])]


def test_least_attenuation_finds_a_known_floor():
    # a path around the filter peaks at 60 MHz, 33 dB under DC (about 25 dB over the biquad there)
    def response(s):
        x = s / (2 * np.pi * 60e6)
        w0 = 2 * np.pi * 2e6
        return 1 / ((s / w0) ** 2 + s / (w0 * 0.7) + 1) + 0.0224 * (x / 5) / (1 + x / 5 + x**2)

    least, where = post.least_attenuation(FREQ, response(S), 20e6, 300e6)
    exact_db, exact_hz = least_db_exact(response, 2e6)
    assert least == pytest.approx(exact_db, abs=0.2)
    assert where == pytest.approx(exact_hz, rel=0.06)
    assert 32 < least < 34


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_least_attenuation_picks_the_larger_floor_in_either_order(first, second):
    h = biquad(2e6, gain=1.0) + bump(first, 40e6) + bump(second, 150e6)
    least, where = post.least_attenuation(FREQ, h, 20e6, 300e6)
    assert where == pytest.approx(40e6 if first > second else 150e6, rel=0.06)
    assert least == pytest.approx(-20 * np.log10(max(first, second)), abs=0.6)


@pytest.mark.parametrize("worse", ["lo", "hi"])
def test_lpf_stop_min_is_the_worse_range(tmp_path, capsys, worse):
    current, current_hi = biquad(2e6), biquad(8e6)
    floors = {"lo": 0.02 if worse == "lo" else 0.005, "hi": 0.02 if worse == "hi" else 0.005}
    voltage = 1.9e3 * (current + bump(-floors["lo"], 50e6))
    voltage_hi = 1.9e3 * (current_hi + bump(-floors["hi"], 120e6))
    write_lpf(tmp_path, current, voltage, current_hi, voltage_hi)
    post.lpf(tmp_path)
    got = figures(capsys)
    other = "hi" if worse == "lo" else "lo"
    assert got["stop_min_db"] == got[f"stop_min_db_{worse}"]
    assert got[f"stop_min_db_{worse}"][0] < got[f"stop_min_db_{other}"][0] - 6
    assert got["stop_min_db"][0] == pytest.approx(-20 * np.log10(0.02 / 0.93), abs=1.0)
    assert got[f"stop_min_mhz_{worse}"][0] == pytest.approx(50 if worse == "lo" else 120, rel=0.06)


def test_least_attenuation_needs_the_whole_band():
    h = biquad(2e6)
    with pytest.raises(measure.MeasureError):
        post.least_attenuation(FREQ[FREQ < 200e6], h[FREQ < 200e6], 20e6, 300e6)
    with pytest.raises(measure.MeasureError):
        post.least_attenuation(FREQ, h, 400e6, 300e6)
    with pytest.raises(measure.MeasureError):
        post.least_attenuation(FREQ, np.where(FREQ > 1e8, np.nan, h), 20e6, 300e6)


def test_lpf_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        post.lpf(tmp_path)


def test_lpf_missing_high_range_fails(tmp_path):
    current = biquad(2e6)
    write_ac(tmp_path / "lpf_ac.txt", FREQ, current, 1.9e3 * current)
    with pytest.raises(spice.SpiceError, match="lpf_ac_hi.txt"):
        post.lpf(tmp_path)


def test_lpf_garbled_file_fails(tmp_path):
    (tmp_path / "lpf_ac.txt").write_text("1e4 0.9 1e4\n")
    with pytest.raises(spice.SpiceError):
        post.lpf(tmp_path)


def test_lpf_garbled_high_range_fails(tmp_path):
    current = biquad(2e6)
    write_ac(tmp_path / "lpf_ac.txt", FREQ, current, 1.9e3 * current)
    (tmp_path / "lpf_ac_hi.txt").write_text("1e4 0.9 1e4 0.0 1e4 x 1e4 0.0\n")
    with pytest.raises(spice.SpiceError):
        post.lpf(tmp_path)


def test_noise_snr(tmp_path, capsys):
    freq = np.geomspace(1e3, 20e6, 200)
    np.savetxt(tmp_path / "noise_density.txt", np.column_stack([freq, np.full(freq.size, 10e-9)]))
    gain_freq = np.geomspace(1e4, 1e6, 21)
    write_ac(tmp_path / "noise_gain.txt", gain_freq, np.full(gain_freq.size, -1.77e3 + 0j))
    (tmp_path / "noise_shares.txt").write_text(
        "onoise_total = 1e-5\n"
        "onoise_total.m.xdut.xcc_b.xm9.msky130_fd_pr__nfet_01v8_lvt = 3e-6\n"
        "onoise_total.m.xdut.xcc_b.xm9.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-6\n"
        "onoise_total.m.xdut.xcc_b.xm15.msky130_fd_pr__pfet_01v8_lvt = 4e-6\n"
        "onoise_total_r.xdut.xload.xr1.rbody = 2e-6\n"
        "onoise_total_r.xdut.xload.xr1.rbody_thermal = 2e-6\n"
        "onoise_total.m.xdut.xcore.xcc_a.xm5.msky130_fd_pr__nfet_01v8_lvt = 6e-6\n"
        "onoise_total_r.xdut.xtrim.xrfn.rbody = 1e-6\n")
    post.noise(tmp_path)
    got = figures(capsys)
    assert got["noise_uv_share_xcc_b"][0] == pytest.approx(5.0)
    assert got["noise_uv_share_xload"][0] == pytest.approx(2.0)
    assert got["noise_uv_share_xcc_a"][0] == pytest.approx(6.0)
    assert got["noise_uv_share_xtrim"][0] == pytest.approx(1.0)
    signal = 50e-6 / math.sqrt(2) * 1.77e3
    noise = 10e-9 * math.sqrt(20e6 - 1e3)
    assert got["snr_db"][0] == pytest.approx(20 * math.log10(signal / noise), abs=0.01)


def test_noise_shares_missing_or_empty_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        post.noise_shares(tmp_path / "noise_shares.txt")
    (tmp_path / "noise_shares.txt").write_text("onoise_total = 1e-5\n")
    with pytest.raises(spice.SpiceError):
        post.noise_shares(tmp_path / "noise_shares.txt")


def test_conveyor_signs(tmp_path, capsys):
    freq = np.geomspace(1e4, 2e8, 100)
    ones = np.ones(freq.size, dtype=complex)
    i_x = 1e-3 * ones
    # i_z = i_x into the terminals: the current leaving Z is -i_x
    write_ac(tmp_path / "conveyor_x.txt", freq, 1.75 * ones, i_x, -0.99 * i_x)
    y_y = 1 / 1e6 + 2j * np.pi * freq * 50e-15
    # X loaded by 20 kOhm: v_x = beta v_y + Rx i_x with i_x = -v_x / 20k
    v_x = 0.985 / (1 + 1750 / 20e3) * ones
    write_ac(tmp_path / "conveyor_y.txt", freq, v_x, y_y, ones, -v_x / 20e3)
    y_z = 1 / 300e3 + 2j * np.pi * freq * 100e-15
    write_ac(tmp_path / "conveyor_z.txt", freq, -y_z * 1.0, ones)
    # the second conveyor's X: 1.8 kOhm, unequal to the first so that a swap shows
    write_ac(tmp_path / "conveyor_x2.txt", freq, 1.8 * ones, i_x)
    post.conveyor(tmp_path)
    got = figures(capsys)
    assert got["rx_ohm"][0] == pytest.approx(1750, rel=1e-3)
    assert got["rx2_ohm"][0] == pytest.approx(1800, rel=1e-3)
    assert got["alpha"][0] == pytest.approx(0.99, rel=1e-4)
    assert got["beta"][0] == pytest.approx(0.985, rel=1e-4)
    assert got["ry"][0] == pytest.approx(1e6, rel=1e-3)
    assert got["cy"][0] == pytest.approx(50e-15, rel=1e-3)
    assert got["rz"][0] == pytest.approx(300e3, rel=1e-3)
    assert got["cz"][0] == pytest.approx(100e-15, rel=1e-3)


def test_startup_both_lines(tmp_path, capsys):
    t = np.linspace(0, 40e-6, 4001)
    source = np.where(t < 10e-6, 0, 16e-6 * (1 - np.exp(-(t - 10e-6) / 0.5e-6)))
    sink = np.where(t < 10e-6, 0, -16e-6 * (1 - np.exp(-(t - 10e-6) / 1e-6)))
    # supply current (negative into VDD): 1.3 mA plus 1.2 mA decaying with 2 us from the ramp's end
    idd = np.where(t < 10e-6, 1e-4 * t / 10e-6, 1.3e-3 + 1.2e-3 * np.exp(-(t - 10e-6) / 2e-6))
    np.savetxt(tmp_path / "startup.txt", np.column_stack([t, source, t, sink, t, -idd]))
    post.startup(tmp_path)
    got = figures(capsys)
    assert got["settle_us"] == pytest.approx([0.5 * math.log(100), math.log(100)], rel=0.01)
    assert got["idd_peak_ma"] == pytest.approx([2.5], rel=1e-3)
    assert got["idd_final_ma"] == pytest.approx([1.3], rel=1e-3)
    # within 1% of 1.3 mA once 1.2 exp(-t/2us) < 0.013
    assert got["idd_settle_us"] == pytest.approx([2 * math.log(1.2 / 0.013)], rel=0.01)


def test_startup_missing_supply_column_fails(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([t, t * 0 + 16e-6, t, t * 0 - 16e-6]))
    with pytest.raises(spice.SpiceError):
        post.startup(tmp_path)


def write_margins(path, vds, vdsat, rows=3):
    columns = []
    sweep = np.linspace(-50e-6, 50e-6, rows)
    for vector in [np.full(rows, 0.05), np.full(rows, 0.4), np.full(rows, 0.3)] + [
            value for pair in zip(vds, vdsat) for value in pair]:
        columns += [sweep, np.asarray(vector, dtype=float)]
    np.savetxt(path, np.column_stack(columns))


def test_margins_known_and_worst_shunt(tmp_path, capsys):
    devices = post.MARGIN_DEVICES
    vds = [np.full(3, 0.5) for _ in devices]
    vdsat = [np.full(3, 0.1) for _ in devices]
    # a pfet reads negative; xm9 is worst at the +50 uA peak at code 32, xm15 at -50 uA at code 63
    k9, k15 = devices.index("xm9"), devices.index("xm15")
    vds[k15] = np.full(3, -0.5)
    vdsat[k15] = np.full(3, -0.1)
    vds32 = [v.copy() for v in vds]
    vds32[k9] = np.array([0.5, 0.4, 0.17])
    vds63 = [v.copy() for v in vds]
    vds63[k15] = np.array([-0.19, -0.3, -0.5])
    write_margins(tmp_path / "margins_c32.txt", vds32, vdsat)
    write_margins(tmp_path / "margins_c63.txt", vds63, vdsat)
    post.margins(tmp_path)
    got = figures(capsys)
    assert got["margin_mv_c32_xm9_p50"][0] == pytest.approx(70.0)
    assert got["margin_mv_c32_xm9_n50"][0] == pytest.approx(400.0)
    assert got["margin_mv_c63_xm15_n50"][0] == pytest.approx(90.0)
    assert got["shunt_margin_mv"] == [pytest.approx(70.0)]
    assert got["vds_src_min_mv_c32"][0] == pytest.approx(300.0)


def test_margins_worst_in_either_file(tmp_path, capsys):
    devices = post.MARGIN_DEVICES
    vdsat = [np.full(3, 0.1) for _ in devices]
    low = [np.full(3, 0.5) for _ in devices]
    low[devices.index("xm5")] = np.array([0.5, 0.5, 0.13])
    high = [np.full(3, 0.5) for _ in devices]
    for first, second, name in ((low, high, "a"), (high, low, "b")):
        folder = tmp_path / name
        folder.mkdir()
        write_margins(folder / "margins_c32.txt", first, vdsat)
        write_margins(folder / "margins_c63.txt", second, vdsat)
        post.margins(folder)
        assert figures(capsys)["shunt_margin_mv"] == [pytest.approx(30.0)]


def test_margins_missing_or_garbled_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        post.margins(tmp_path)
    devices = post.MARGIN_DEVICES
    write_margins(tmp_path / "margins_c32.txt", [np.full(2, 0.5)] * len(devices),
                  [np.full(2, 0.1)] * len(devices), rows=2)
    write_margins(tmp_path / "margins_c63.txt", [np.full(3, 0.5)] * len(devices),
                  [np.full(3, 0.1)] * len(devices))
    with pytest.raises(spice.SpiceError):
        post.margins(tmp_path)
    (tmp_path / "margins_c32.txt").write_text("1 2 3\n")
    with pytest.raises(spice.SpiceError):
        post.margins(tmp_path)


# PSRR: v(OUT, VCM) / v(VDD), in dB

def supply_path(s, floor=0.002, zero=500e3, pole=100e6):
    """A ripple path that rises from -54 dB above a zero at 500 kHz."""
    return floor * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole))


def supply_db(response, freq):
    return 20 * np.log10(abs(response(2j * np.pi * freq)))


def write_psrr(folder, out, supply, out_hi, supply_hi):
    write_ac(folder / "psrr_ac.txt", FREQ_PSRR, out, supply)
    write_ac(folder / "psrr_ac_hi.txt", FREQ_PSRR, out_hi, supply_hi)


FREQ_PSRR = np.geomspace(1e3, 3e8, 451)
S_PSRR = 2j * np.pi * FREQ_PSRR


def test_psrr_known_gains_per_range(tmp_path, capsys):
    # the supply's ripple is 0.5 at 30 degrees, not 1: the gain is the ratio, not v(OUT, VCM) alone
    supply = 0.5 * np.exp(1j * np.pi / 6) * np.ones(FREQ_PSRR.size)
    low = lambda s: supply_path(s)
    high = lambda s: supply_path(s, floor=0.001, zero=2e6)
    write_psrr(tmp_path, low(S_PSRR) * supply, supply, high(S_PSRR) * supply, supply)
    post.psrr(tmp_path)
    got = figures(capsys)
    for name, response in (("lo", low), ("hi", high)):
        for freq, spot in ((100e3, "100k"), (1e6, "1m"), (10e6, "10m")):
            assert got[f"psrr_{spot}_db_{name}"] == [pytest.approx(supply_db(response, freq), abs=0.05)]
        # rising to the pole and flat above it: the worst is at the band's end, 300 MHz
        assert got[f"psrr_worst_db_{name}"] == [pytest.approx(supply_db(response, 300e6), abs=0.01)]
        assert got[f"psrr_worst_mhz_{name}"] == [pytest.approx(300.0, rel=1e-6)]
    assert got["psrr_100k_db_lo"][0] == pytest.approx(-53.8, abs=0.1)
    assert got["psrr_1m_db_hi"][0] == pytest.approx(-59.0, abs=0.1)
    assert got["psrr_10m_db_lo"][0] == pytest.approx(-28.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.04, 0.02), (0.02, 0.04)])
def test_psrr_worst_is_the_least_rejection_in_either_order(tmp_path, capsys, first, second):
    def response(s):
        peaks = 0
        for peak, centre in ((first, 20e6), (second, 120e6)):
            x = s / (2 * np.pi * centre)
            peaks = peaks + peak * (x / 10) / (1 + x / 10 + x**2)
        return supply_path(s, zero=1e9) + peaks

    ones = np.ones(FREQ_PSRR.size, dtype=complex)
    write_psrr(tmp_path, response(S_PSRR), ones, response(S_PSRR), ones)
    post.psrr(tmp_path)
    got = figures(capsys)
    assert got["psrr_worst_mhz_lo"][0] == pytest.approx(20 if first > second else 120, rel=0.03)
    assert got["psrr_worst_db_lo"][0] == pytest.approx(20 * np.log10(max(first, second)), abs=0.3)
    assert got["psrr_worst_db_lo"][0] < 0


def test_psrr_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="psrr_ac.txt"):
        post.psrr(tmp_path)
    ones = np.ones(FREQ_PSRR.size, dtype=complex)
    write_ac(tmp_path / "psrr_ac.txt", FREQ_PSRR, supply_path(S_PSRR), ones)
    with pytest.raises(spice.SpiceError, match="psrr_ac_hi.txt"):
        post.psrr(tmp_path)
    (tmp_path / "psrr_ac_hi.txt").write_text("1e3 0.002 1e3 0.0 1e3 x 1e3 0.0\n")
    with pytest.raises(spice.SpiceError):
        post.psrr(tmp_path)
    # one vector only: the supply's columns are missing
    write_ac(tmp_path / "psrr_ac_hi.txt", FREQ_PSRR, supply_path(S_PSRR))
    with pytest.raises(spice.SpiceError):
        post.psrr(tmp_path)


def test_psrr_needs_the_whole_band_and_a_ripple():
    ones = np.ones(FREQ_PSRR.size, dtype=complex)
    h = supply_path(S_PSRR)
    short = FREQ_PSRR < 200e6
    with pytest.raises(measure.MeasureError):
        post.supply_gain(FREQ_PSRR[short], h[short], ones[short])
    late = FREQ_PSRR > 2e3
    with pytest.raises(measure.MeasureError):
        post.supply_gain(FREQ_PSRR[late], h[late], ones[late])
    with pytest.raises(measure.MeasureError):
        post.supply_gain(FREQ_PSRR, h, np.where(FREQ_PSRR > 1e6, 0, ones))
    with pytest.raises(measure.MeasureError):
        post.supply_gain(FREQ_PSRR, h[:-1], ones)


def test_psrr_command_fails_without_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "psrr"]) == 1

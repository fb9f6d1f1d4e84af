import math
import types

import numpy as np
import pytest

from sikquad import filterbench, measure, thd

FREQUENCY = 100e3


def record(periods=4, offset=0.0, amplitude=93e-6, start_spike=0.0):
    time = np.linspace(0, periods / FREQUENCY, periods * 400 + 1)
    signal = offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    # a start-up spike in the first period, which must be left out
    signal[time < 0.5 / FREQUENCY] += start_spike
    return time, signal


def test_peak_of_a_sine_with_offset():
    time, signal = record(offset=5e-6, start_spike=400e-6)
    assert thd.peak_magnitude(time, signal, FREQUENCY, 3) == pytest.approx(98e-6, rel=1e-4)


def test_peak_takes_the_larger_of_both_signs():
    time, signal = record(offset=-5e-6)
    assert thd.peak_magnitude(time, signal, FREQUENCY, 3) == pytest.approx(98e-6, rel=1e-4)
    time, signal = record(offset=-5e-6, amplitude=-93e-6)
    assert thd.peak_magnitude(time, signal, FREQUENCY, 3) == pytest.approx(98e-6, rel=1e-4)


def test_peak_garbled_or_short_fails():
    time, signal = record()
    with pytest.raises(measure.MeasureError):
        thd.peak_magnitude(time, signal[:-1], FREQUENCY, 3)
    with pytest.raises(measure.MeasureError):
        thd.peak_magnitude(time, np.where(time > 1e-6, np.nan, signal), FREQUENCY, 3)
    with pytest.raises(measure.MeasureError):
        thd.peak_magnitude(time[::-1], signal, FREQUENCY, 3)
    with pytest.raises(measure.MeasureError):
        thd.peak_magnitude(time, signal, FREQUENCY, 5)
    with pytest.raises(measure.MeasureError):
        thd.peak_magnitude(time[:4], signal[:4], FREQUENCY, 3)


def test_code_option():
    assert thd.parse_arguments([]).code is None
    assert thd.parse_arguments(["--code", "0"]).code == 0
    assert thd.parse_arguments(["--code", "63"]).code == 63
    for bad in ("64", "-1", "x"):
        with pytest.raises(SystemExit):
            thd.parse_arguments(["--code", bad])


class FakeBench:
    """Stands in for ngspice: a 1% third harmonic on i_out and a sine of buffer current."""

    def __init__(self):
        self.ac_codes = []
        self.sine_codes = []

    def ac_response(self, setup, tag, code, high_range, temp):
        self.ac_codes.append(code)
        freq = np.geomspace(1e4, 3e8, 300)
        w0 = 2 * np.pi * 2e6 * ((19 + code) / 51) ** 0.6
        s = 2j * np.pi * freq
        return freq, -0.93 / ((s / w0) ** 2 + s / (w0 * 0.707) + 1)

    def ac_responses(self, setup, cases, name=None):
        return {c.tag: self.ac_response(setup, c.tag, c.code, c.high_range, c.temp) for c in cases}

    def sine_response(self, setup, tag, code, high_range, temp):
        self.sine_codes.append(code)
        time, _ = record()
        phase = 2 * np.pi * FREQUENCY * time
        current = -45e-6 * np.sin(phase) + 0.45e-6 * np.sin(3 * phase)
        buffer = (120e-6 if high_range else 90e-6) * np.sin(phase)
        return time, current, buffer


def run_main(monkeypatch, capsys, argv):
    bench = FakeBench()
    monkeypatch.setattr(filterbench.Setup, "from_environment", classmethod(lambda cls: types.SimpleNamespace(temp=27.0)))
    monkeypatch.setattr(filterbench, "ac_response", bench.ac_response)
    monkeypatch.setattr(filterbench, "ac_responses", bench.ac_responses)
    monkeypatch.setattr(filterbench, "sine_response", bench.sine_response)
    status = thd.main(argv)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return status, bench, found


def test_given_code_skips_the_trim(monkeypatch, capsys):
    status, bench, got = run_main(monkeypatch, capsys, ["--code", "63"])
    assert status == 0
    assert bench.ac_codes == []
    assert bench.sine_codes == [63, 63]
    assert got["code"] == [63]
    assert got["thd_pct"] == pytest.approx([1.0, 1.0], rel=1e-3)
    assert got["vcm_peak_ua"] == pytest.approx([90.0, 120.0], rel=1e-4)


def test_without_code_the_trim_runs(monkeypatch, capsys):
    status, bench, got = run_main(monkeypatch, capsys, [])
    assert status == 0
    assert bench.ac_codes[:4] == [16, 16, 48, 48]   # both ranges at the trim codes
    assert bench.sine_codes == [got["code"][0]] * 2
    assert math.isclose(got["code"][0], 32, abs_tol=1)


def test_amplitudes_option():
    assert thd.parse_arguments([]).amplitudes is None
    assert thd.parse_arguments(["--amplitudes", "10,20,50"]).amplitudes == [10, 20, 50]
    assert thd.parse_arguments(["--amplitudes", "100, 35"]).amplitudes == [100, 35]
    assert thd.parse_arguments(["--amplitudes", "7"]).amplitudes == [7]
    for bad in ("", "10,,20", "10;20", "10 20", "x", "12.5", "0", "-5", "201", "10,10", "10,"):
        with pytest.raises(SystemExit):
            thd.parse_arguments(["--amplitudes", bad])


class ScaledBench(FakeBench):
    """Third harmonic growing as the square of the amplitude: 1% at 50 uA."""

    def __init__(self):
        super().__init__()
        self.sines = []

    def sine_response(self, setup, tag, code, high_range, temp, amplitude=50e-6):
        self.sines.append((tag, code, high_range, amplitude))
        time, _ = record()
        phase = 2 * np.pi * FREQUENCY * time
        third = 0.01 * (amplitude / 50e-6) ** 2 * (2.0 if high_range else 1.0)
        current = -0.9 * amplitude * (np.sin(phase) - third * np.sin(3 * phase))
        return time, current, 90e-6 * np.sin(phase)


def run_sweep(monkeypatch, capsys, argv):
    bench = ScaledBench()
    monkeypatch.setattr(filterbench.Setup, "from_environment", classmethod(lambda cls: types.SimpleNamespace(temp=27.0)))
    monkeypatch.setattr(filterbench, "ac_response", bench.ac_response)
    monkeypatch.setattr(filterbench, "ac_responses", bench.ac_responses)
    monkeypatch.setattr(filterbench, "sine_response", bench.sine_response)
    status = thd.main(argv)
    lines = capsys.readouterr().out.splitlines()
    return status, bench, dict(line.split(" = ") for line in lines), lines


def test_amplitude_sweep_prints_one_figure_per_amplitude(monkeypatch, capsys):
    status, bench, got, lines = run_sweep(monkeypatch, capsys, ["--code", "40", "--amplitudes", "100,25"])
    assert status == 0
    assert [line.split(" = ")[0] for line in lines] == [
        "code", "thd_pct_lo_100ua", "thd_pct_lo_25ua", "thd_pct_hi_100ua", "thd_pct_hi_25ua"]
    assert float(got["code"]) == 40
    assert float(got["thd_pct_lo_100ua"]) == pytest.approx(4.0, rel=1e-3)
    assert float(got["thd_pct_lo_25ua"]) == pytest.approx(0.25, rel=1e-3)
    assert float(got["thd_pct_hi_100ua"]) == pytest.approx(8.0, rel=1e-3)
    assert float(got["thd_pct_hi_25ua"]) == pytest.approx(0.5, rel=1e-3)
    assert [(code, high) for _, code, high, _ in bench.sines] == [(40, False), (40, False), (40, True), (40, True)]
    assert [amplitude for *_, amplitude in bench.sines] == pytest.approx([100e-6, 25e-6, 100e-6, 25e-6])
    assert len({tag for tag, *_ in bench.sines}) == 4


def test_amplitude_sweep_after_the_trim(monkeypatch, capsys):
    status, bench, got, _ = run_sweep(monkeypatch, capsys, ["--amplitudes", "50"])
    assert status == 0
    assert bench.ac_codes[:4] == [16, 16, 48, 48]   # both ranges at the trim codes
    assert [code for _, code, _, _ in bench.sines] == [int(float(got["code"]))] * 2
    assert float(got["thd_pct_lo_50ua"]) == pytest.approx(1.0, rel=1e-3)


def test_without_amplitudes_the_figures_are_unchanged(monkeypatch, capsys):
    status, bench, _, lines = run_sweep(monkeypatch, capsys, ["--code", "32"])
    assert status == 0
    assert [line.split(" = ")[0] for line in lines] == [
        "code", "out_peak_ua_lo", "vcm_peak_ua", "thd_pct", "out_peak_ua_hi", "vcm_peak_ua", "thd_pct"]
    assert [amplitude for *_, amplitude in bench.sines] == pytest.approx([50e-6, 50e-6])


def test_amplitude_sweep_stops_on_a_failed_run(monkeypatch, capsys):
    def failing(setup, tag, code, high_range, temp, amplitude=50e-6):
        raise thd.spice.SpiceError(f"{tag}: timestep too small")

    monkeypatch.setattr(filterbench.Setup, "from_environment", classmethod(lambda cls: types.SimpleNamespace(temp=27.0)))
    monkeypatch.setattr(filterbench, "sine_response", failing)
    assert thd.main(["--code", "32", "--amplitudes", "10,20"]) == 1
    captured = capsys.readouterr()
    assert "thd_pct_" not in captured.out
    assert "timestep too small" in captured.err

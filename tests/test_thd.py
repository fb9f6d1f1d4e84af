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
    assert bench.ac_codes[:2] == [16, 48]
    assert bench.sine_codes == [got["code"][0]] * 2
    assert math.isclose(got["code"][0], 32, abs_tol=1)

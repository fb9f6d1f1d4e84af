import math
import types

import numpy as np
import pytest

from sikquad import filterbench, measure, trim
from sikquad.design import F0_HIGH, F0_LOW, N0
from sikquad.trim import TrimError
from support import figures


def power_law(n, f0_at_32):
    prefactor = f0_at_32 / (N0 + 32) ** n
    return lambda code: prefactor * (N0 + code) ** n


@pytest.mark.parametrize("n", [0.7, 0.85, 1.0])
@pytest.mark.parametrize("untrimmed", [0.80, 1.0, 1.25])
def test_trim_lands_within_half_a_step(n, untrimmed):
    f0 = power_law(n, F0_LOW * untrimmed)
    result = trim.production_trim(f0)
    exact = (N0 + 32) * untrimmed ** (-1 / n) - N0
    assert result.code == round(exact)
    assert result.exponent == pytest.approx(n, rel=1e-9)
    step = (1 + 1 / (N0 + result.code)) ** n - 1
    assert abs(result.f0 / F0_LOW - 1) <= step / 2 + 1e-12


def test_trim_checks_one_neighbour_and_takes_the_closer():
    # a measured response that departs from the power law near the computed code
    law = power_law(0.7, F0_LOW)

    def f0(code):
        return law(code) * (1.02 if code == 32 else 1.0)

    result = trim.production_trim(f0)
    assert result.code == 31
    assert sorted(result.measured) == [16, 31, 32, 48]


@pytest.mark.parametrize("bias", [+1, -1])
def test_neighbour_choice_in_both_orders(bias):
    # code 32 lands 0.9 step high (or low); the neighbour across the target is closer
    law = power_law(0.7, F0_LOW)
    step = law(33) / law(32) - 1

    def f0(code):
        return law(code) * (1 + bias * 0.9 * step) if code in (31, 32, 33) else law(code)

    result = trim.production_trim(f0)
    assert result.code == 32 - bias
    assert abs(result.f0 / F0_LOW - 1) < abs(f0(32) / F0_LOW - 1)


def test_flat_response_fails():
    with pytest.raises(TrimError, match="flat"):
        trim.production_trim(lambda code: 2.0e6 * (1 + 1e-4 * code))


def test_falling_response_fails():
    with pytest.raises(TrimError, match="does not rise"):
        trim.production_trim(lambda code: 2.0e6 * (100 - code))


def test_missing_response_fails():
    def f0(code):
        raise measure.MeasureError("the phase never turns by 90 degrees")

    with pytest.raises(TrimError, match="no f0 at code 16"):
        trim.production_trim(f0)
    with pytest.raises(TrimError):
        trim.production_trim(lambda code: math.nan)


def test_out_of_range_code_fails():
    with pytest.raises(TrimError, match="outside"):
        trim.production_trim(power_law(0.7, F0_LOW * 0.6))
    with pytest.raises(TrimError, match="outside"):
        trim.production_trim(power_law(0.7, F0_LOW * 2.5))


def test_non_monotonic_neighbour_fails():
    law = power_law(0.7, F0_LOW)

    def f0(code):
        return law(code) * (0.9 if code == 33 else 1.0) if code != 32 else F0_LOW * 0.999

    with pytest.raises(TrimError, match="non-monotonic"):
        trim.production_trim(f0)


def test_error_pct_sign():
    assert trim.error_pct(2.06e6, 2.0e6) == pytest.approx(3.0)
    assert trim.error_pct(1.94e6, 2.0e6) == pytest.approx(-3.0)


# BOTH RANGES WEIGHED (the worse range error decides between the code and its neighbour)

def trim_at_32(low_values, high_values):
    """Low and high range f0 by code: a power law whose trim codes put the computed code at 32,
    with the values given by code in place of the law's."""
    law = power_law(0.75, F0_LOW)

    def low(code):
        return F0_LOW * low_values[code] if code in low_values else law(code)

    def high(code):
        return F0_HIGH * high_values[code] if code in high_values else 4 * law(code)

    return low, high


def test_worse_range_keeps_the_code_where_the_low_range_alone_takes_the_neighbour():
    # low: 32 reads -0.4%, 33 +0.3%; high: 32 +1%, 33 +2%
    low, high = trim_at_32({32: 0.996, 33: 1.003}, {32: 1.01, 33: 1.02})
    assert trim.production_trim(low).code == 33
    result = trim.production_trim(low, measure_f0_high=high)
    assert result.code == 32
    assert result.f0 == pytest.approx(F0_LOW * 0.996)
    assert result.f0_high == pytest.approx(F0_HIGH * 1.01)
    assert sorted(result.measured_high) == [32, 33]


def test_worse_range_takes_the_neighbour_where_the_low_range_alone_keeps_the_code():
    # low: 32 reads -0.2%, 33 +1.2%; high: 32 -3%, 33 -1.5%
    low, high = trim_at_32({32: 0.998, 33: 1.012}, {32: 0.97, 33: 0.985})
    assert trim.production_trim(low).code == 32
    result = trim.production_trim(low, measure_f0_high=high)
    assert result.code == 33
    assert result.f0_high == pytest.approx(F0_HIGH * 0.985)


def test_worse_range_looks_down_when_the_low_range_reads_high():
    # low: 32 +0.3%, 31 -1.0%; high: 32 +2.5%, 31 +1.2%: the neighbour below
    low, high = trim_at_32({31: 0.990, 32: 1.003}, {31: 1.012, 32: 1.025})
    assert trim.production_trim(low).code == 32
    assert trim.production_trim(low, measure_f0_high=high).code == 31


def test_non_monotonic_high_range_fails():
    low, high = trim_at_32({32: 0.996, 33: 1.003}, {32: 1.01, 33: 0.99})
    with pytest.raises(TrimError, match="high-range f0 does not rise.*non-monotonic"):
        trim.production_trim(low, measure_f0_high=high)


def test_missing_high_range_fails():
    low, _ = trim_at_32({}, {})

    def high(code):
        raise measure.MeasureError("the response never falls by 3 dB")

    with pytest.raises(TrimError, match="no high-range f0 at code 32"):
        trim.production_trim(low, measure_f0_high=high)
    with pytest.raises(TrimError, match="no usable high-range f0"):
        trim.production_trim(low, measure_f0_high=lambda code: math.nan)


def test_ratio_and_corner_figures():
    assert trim.ratio_err_pct(2.0e6, 7.2e6) == pytest.approx(-10.0)
    assert trim.ratio_err_pct(2.0e6, 8.4e6) == pytest.approx(5.0)
    # swapped ranges read far off, not the same
    assert trim.ratio_err_pct(7.2e6, 2.0e6) == pytest.approx(100 * (2.0 / 28.8 - 1))
    assert trim.corner_f0_pct(7.167e6, 7.303e6) == pytest.approx(-1.8623, abs=1e-3)
    assert trim.corner_f0_pct(2.0e6, 1.9875e6) == pytest.approx(0.6289, abs=1e-3)
    for bad in ((0.0, 8e6), (2e6, math.nan), (None, 8e6), (2e6, -8e6)):
        with pytest.raises(measure.MeasureError):
            trim.ratio_err_pct(*bad)
        with pytest.raises(measure.MeasureError):
            trim.corner_f0_pct(*bad)


# THE BENCH, on made-up responses: ideal pairs, the high range a fixed ratio off

HIGH_RATIO = 0.95    # f_hi = 4 f_lo HIGH_RATIO


def fake_filter(calls, q_low=0.707, q_high=0.65):
    def responses(setup, cases, name=None):
        calls.append([(c.code, c.high_range) for c in cases])
        out = {}
        for c in cases:
            freq = np.geomspace(1e4, 3e8, 400)
            f0 = F0_LOW * ((N0 + c.code) / (N0 + 32)) ** 0.75 * (4 * HIGH_RATIO if c.high_range else 1)
            q = q_high if c.high_range else q_low
            s = 1j * freq / f0
            out[c.tag] = (freq, -0.93 / (s * s + s / q + 1))
        return out
    return responses


def test_both_ranges_batch_the_trim_codes_then_a_code_with_its_neighbours(monkeypatch):
    calls = []
    monkeypatch.setattr(filterbench, "ac_responses", fake_filter(calls))
    result, ranges = trim.trimmed(types.SimpleNamespace(vdd=1.8))
    assert calls[0] == [(16, False), (16, True), (48, False), (48, True)]
    code = result.code
    assert calls[1] == [(c, h) for c in (code - 1, code, code + 1) for h in (False, True)]
    assert len(calls) == 2
    # Q 0.707: the corner is f0; Q 0.65: a biquad's corner
    low, high = ranges.reading(code), ranges.reading(code, True)
    assert low.corner == pytest.approx(low.f0, rel=2e-3)
    assert high.corner == pytest.approx(measure.biquad_f3db(high.f0, 0.65), rel=2e-3)
    assert high.q == pytest.approx(0.65, rel=1e-3)


def test_low_range_alone_refuses_a_high_range_reading(monkeypatch):
    monkeypatch.setattr(filterbench, "ac_responses", fake_filter([]))
    low = trim.LowRange(types.SimpleNamespace(vdd=1.8))
    low(16)
    with pytest.raises(measure.MeasureError):
        low.reading(16, True)


def test_bench_prints_corner_ratio_and_q(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(filterbench, "ac_responses", fake_filter(calls))
    monkeypatch.setattr(filterbench.Setup, "from_environment",
                        classmethod(lambda cls: types.SimpleNamespace(vdd=1.8, temp=27.0)))
    assert trim.main() == 0
    found = figures(capsys)
    code = int(found["code"][0])
    # the high range is 5% under 4 f_lo at every code, so the worse range decides upwards
    assert found["ratio_err_pct"] == pytest.approx([-5.0] * 3, abs=0.05)
    assert [found[f"ratio_{n}_pct"][0] for n in ("c16", "c48", "trimmed")] == pytest.approx([-5.0] * 3, abs=0.05)
    assert found["q_lo"][0] == pytest.approx(0.707, abs=1e-3)
    assert found["q_hi"][0] == pytest.approx(0.65, abs=1e-3)
    assert found["corner_f0_lo_pct"][0] == pytest.approx(0.0, abs=0.2)
    expected = 100 * (measure.biquad_f3db(1.0, 0.65) - 1)
    assert found["corner_f0_hi_pct"][0] == pytest.approx(expected, abs=0.2)
    assert found["corner_f0_pct"] == pytest.approx([found["corner_f0_lo_pct"][0], found["corner_f0_hi_pct"][0]])
    corner_hi = found["corner_hi_mhz"][0]
    assert found["corner_hi_err_pct"][0] == pytest.approx(100 * (corner_hi / 8.0 - 1), abs=1e-3)
    assert found["corner_lo_err_pct"][0] == pytest.approx(100 * (found["corner_lo_mhz"][0] / 2.0 - 1), abs=1e-3)
    assert found["f0_hi_err_pct"][0] == pytest.approx(100 * (found["f0_hi_mhz"][0] / 8.0 - 1), abs=1e-3)
    # six Q values (both ranges at 27 C, then -40 and 85 C), four temperature cases
    assert len(found["q"]) == 6 and len(found["f0_temp_err_pct"]) == 4
    # the temperature run holds the four cases at the code, no more
    assert calls[2] == [(code, False), (code, True)] * 2


def test_bench_fails_on_a_missing_response(monkeypatch, capsys):
    def responses(setup, cases, name=None):
        freq = np.geomspace(1e4, 3e8, 400)
        return {c.tag: (freq, np.full(freq.size, -0.93 + 0j)) for c in cases}

    monkeypatch.setattr(filterbench, "ac_responses", responses)
    monkeypatch.setattr(filterbench.Setup, "from_environment",
                        classmethod(lambda cls: types.SimpleNamespace(vdd=1.8, temp=27.0)))
    assert trim.main() == 1
    assert "trim failed" in capsys.readouterr().err

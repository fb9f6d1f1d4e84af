import math

import numpy as np
import pytest

from sikquad import measure
from sikquad.measure import MeasureError


def biquad(freq, f0, q, gain=-0.93, real_pole=57e6):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    h = gain / ((s / w0) ** 2 + s / (w0 * q) + 1)
    if real_pole:
        h = h / (1 + s / (2 * np.pi * real_pole))
    return h


FREQ = np.geomspace(1e4, 3e8, 400)


# POLE PAIR

def with_poles(freq, h, *poles_hz):
    s = 2j * np.pi * freq
    for pole in poles_hz:
        h = h / (1 + s / (2 * np.pi * pole))
    return h


def with_doublet(freq, h, pole_hz, zero_hz):
    s = 2j * np.pi * freq
    return h * (1 + s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * pole_hz))


@pytest.mark.parametrize("f0", [2.0e6, 8.0e6])
@pytest.mark.parametrize("q", [0.60, 0.707, 0.81])
def test_pole_pair_recovers_biquad_with_57mhz_pole(f0, q):
    got_f0, got_q, delay, dc = measure.pole_pair(FREQ, biquad(FREQ, f0, q))
    assert got_f0 == pytest.approx(f0, rel=0.002)
    assert got_q == pytest.approx(q, rel=0.002)
    # a pole at 57 MHz delays the phase at f0 by atan(f0 / 57 MHz) / w0, about 1 / (2 pi 57 MHz)
    expected = math.atan(f0 / 57e6) / (2 * math.pi * f0)
    assert delay == pytest.approx(expected, rel=0.02)
    assert dc == pytest.approx(-0.93, rel=0.002)


def test_pole_pair_reads_the_pair_under_a_delay():
    # the high range's case: a 7.30 MHz pair times 8 ns of excess delay, which a biquad times one
    # real pole over 0.1 to 2 f0 read as 8.22 MHz
    h = biquad(FREQ, 7.30e6, 0.700, real_pole=0) * np.exp(-2j * np.pi * FREQ * 8e-9)
    f0, q, delay, dc = measure.pole_pair(FREQ, h)
    assert f0 == pytest.approx(7.30e6, rel=0.002)
    assert q == pytest.approx(0.700, rel=0.002)
    assert delay == pytest.approx(8e-9, rel=0.01)
    assert dc == pytest.approx(-0.93, rel=0.002)


def test_pole_pair_reads_the_pair_under_poles_at_40_to_70_mhz():
    h = with_poles(FREQ, biquad(FREQ, 7.30e6, 0.700, real_pole=0), 40e6, 55e6, 70e6)
    f0, q, *_ = measure.pole_pair(FREQ, h)
    assert f0 == pytest.approx(7.30e6, rel=0.002)
    assert q == pytest.approx(0.700, rel=0.002)
    # the corner is the poles' doing as well: below the pair's own 7.23 MHz
    assert measure.f_3db(FREQ, h) < 0.99 * measure.biquad_f3db(f0, q)


def test_pole_pair_is_not_moved_by_doublets_near_f0():
    # the conveyors' level shift puts pole-zero doublets near 1.2 and 3.3 MHz into the response
    h = biquad(FREQ, 2.0e6, 0.700)
    h = with_doublet(FREQ, with_doublet(FREQ, h, 1.2e6, 1.23e6), 3.3e6, 3.25e6)
    f0, q, *_ = measure.pole_pair(FREQ, h)
    assert f0 == pytest.approx(2.0e6, rel=0.002)
    assert q == pytest.approx(0.700, rel=0.002)


def test_pole_pair_tells_f0_from_twice_f0():
    low = measure.pole_pair(FREQ, biquad(FREQ, 2e6, 0.707))[0]
    high = measure.pole_pair(FREQ, biquad(FREQ, 4e6, 0.707))[0]
    assert high / low == pytest.approx(2.0, rel=0.002)


def test_pole_pair_keeps_sign_of_gain():
    *_, dc = measure.pole_pair(FREQ, biquad(FREQ, 2e6, 0.707, gain=+0.5))
    assert dc == pytest.approx(0.5, rel=0.002)


def test_pole_pair_overdamped_pair():
    f0, q, *_ = measure.pole_pair(FREQ, biquad(FREQ, 3e6, 0.4, real_pole=0))
    assert f0 == pytest.approx(3e6, rel=0.002)
    assert q == pytest.approx(0.4, rel=0.002)


def _pair_poles(f0, q):
    w0 = 2 * np.pi * f0
    p = -w0 / (2 * q) + 1j * w0 * np.sqrt(1 - 1 / (4 * q * q))
    return p, np.conj(p)


@pytest.mark.parametrize("lone_first", [True, False])
def test_dominant_pair_skips_a_lone_complex_pole(lone_first):
    # a fit of positive frequencies can hold a complex pole without its conjugate (seen at 80 MHz
    # with a weight of 1.34 on the model's response at ff_hot); the true pair here weighs 1.12
    pair = _pair_poles(12.9e6, 0.711)
    lone = -2 * np.pi * (79e6 - 11.6e6j)
    poles = [lone, *pair] if lone_first else [*pair, lone]
    weights = {lone: 1.34, pair[0]: 0.56, pair[1]: 0.56}
    poles = np.array(poles)
    residues = np.array([weights[p] * abs(p) for p in poles])
    w0, q = measure._dominant_pair(poles, residues, 1.0, 2 * np.pi * 12.8e6)
    assert w0 / (2 * np.pi) == pytest.approx(12.9e6, rel=1e-6)
    assert q == pytest.approx(0.711, rel=1e-6)


def test_dominant_pair_takes_a_pair_whose_fitted_conjugate_is_off_by_a_little():
    # a fit at 1e-7 read a true pair at 6.69 MHz as -5.739+3.438j and -5.733-3.527j MHz (1.3% apart)
    upper = -2 * np.pi * (5.7389e6 - 3.4375e6j)
    lower = -2 * np.pi * (5.7329e6 + 3.5265e6j)
    poles = np.array([lower, upper])
    residues = np.array([0.68 * abs(lower), 0.70 * abs(upper)])
    w0, q = measure._dominant_pair(poles, residues, 1.0, 2 * np.pi * 6.6e6)
    assert w0 / (2 * np.pi) == pytest.approx(abs(upper) / (2 * np.pi), rel=1e-9)
    assert q == pytest.approx(abs(upper) / (2 * abs(upper.real)), rel=1e-9)


def test_dominant_pair_reads_a_pair_with_one_half_split():
    # a fit at 1e-7 of the high range at sf_cold_lv_low, code 21, 1.71 V: the upper half of the pair
    # at -5.565+5.606j MHz, the lower half split into two poles
    mhz = -2 * np.pi * 1e6
    poles = np.array([mhz * (4.9020 + 5.4626j), mhz * (5.8391 + 5.0788j), mhz * (5.5647 - 5.6061j),
                      mhz * (53.0916 - 4.5348j)])
    residues = np.array([0.511, 0.705, 0.978, 0.294]) * np.abs(poles)
    w0, q = measure._dominant_pair(poles, residues, 1.0, 2 * np.pi * 7.87e6)
    assert w0 / (2 * np.pi) == pytest.approx(abs(poles[2]) / (2 * np.pi), rel=1e-9)
    assert q == pytest.approx(0.7098, rel=1e-3)


def test_dominant_pair_fails_with_no_pole_near_the_corner():
    far = np.array([-2 * np.pi * (40e6 - 30e6j), -2 * np.pi * (0.1e6 + 0.05e6j)])
    with pytest.raises(MeasureError):
        measure._dominant_pair(far, np.abs(far), 1.0, 2 * np.pi * 2e6)


def test_pole_pair_fails_where_no_pair_sets_the_corner():
    # a first-order roll-off at 1 MHz with a weak pair far above it
    h = with_poles(FREQ, biquad(FREQ, 30e6, 0.707, real_pole=0), 1e6)
    with pytest.raises(MeasureError):
        measure.pole_pair(FREQ, h)


def test_pole_pair_rejects_flat_response():
    with pytest.raises(MeasureError, match="flat"):
        measure.pole_pair(FREQ, np.full(FREQ.size, -0.93 + 0j))


def test_pole_pair_rejects_garbled_input():
    h = biquad(FREQ, 2e6, 0.707)
    h[100] = np.nan
    with pytest.raises(MeasureError):
        measure.pole_pair(FREQ, h)
    with pytest.raises(MeasureError):
        measure.pole_pair(FREQ[:-1], biquad(FREQ, 2e6, 0.707))
    with pytest.raises(MeasureError):
        measure.pole_pair(FREQ[::-1], biquad(FREQ, 2e6, 0.707)[::-1])
    with pytest.raises(MeasureError):
        measure.pole_pair([], [])


def test_pole_pair_rejects_too_short_sweep():
    # the sweep stops before the response falls by 3 dB
    freq = np.geomspace(1e4, 1e6, 100)
    with pytest.raises(MeasureError):
        measure.pole_pair(freq, biquad(freq, 2e6, 0.707))


def test_pole_pair_rejects_noise():
    rng = np.random.default_rng(5)
    h = biquad(FREQ, 2e6, 0.707) * (1 + 0.2 * rng.standard_normal(FREQ.size))
    with pytest.raises(MeasureError):
        measure.pole_pair(FREQ, h)


# -3 dB, ATTENUATION, SINGLE POLE

def test_f3db_of_butterworth_is_f0():
    assert measure.f_3db(FREQ, biquad(FREQ, 2e6, 1 / math.sqrt(2), real_pole=0)) == \
        pytest.approx(2e6, rel=0.005)


def test_f3db_of_biquad_and_pole():
    # an 8 MHz Butterworth pair and a 40 MHz pole: |h|^2 = 1 / ((1 + x^4)(1 + (x f0 / 40 MHz)^2))
    h = biquad(FREQ, 8e6, 1 / math.sqrt(2), real_pole=40e6)
    low, high = 1e6, 8e6
    for _ in range(100):
        mid = math.sqrt(low * high)
        x = mid / 8e6
        if (1 + x ** 4) * (1 + (mid / 40e6) ** 2) < 2:
            low = mid
        else:
            high = mid
    assert measure.f_3db(FREQ, h) == pytest.approx(low, rel=0.002)
    assert low == pytest.approx(7.84e6, rel=0.005)


def test_biquad_f3db():
    assert measure.biquad_f3db(2e6, 1 / math.sqrt(2)) == pytest.approx(2e6)
    assert measure.biquad_f3db(2e6, 0.5) == pytest.approx(2e6 * math.sqrt(math.sqrt(2) - 1))
    assert measure.biquad_f3db(2e6, 0.81) > measure.biquad_f3db(2e6, 0.60)


def test_f3db_of_first_order():
    h = 1 / (1 + 1j * FREQ / 5e6)
    assert measure.f_3db(FREQ, h) == pytest.approx(5e6, rel=0.005)


def test_f3db_rejects_response_that_never_falls():
    with pytest.raises(MeasureError):
        measure.f_3db(FREQ, np.ones(FREQ.size))


def test_attenuation_at_ten_f0_is_40_db():
    h = biquad(FREQ, 2e6, 1 / math.sqrt(2), real_pole=0)
    expected = 20 * math.log10(math.hypot(99, 10 * math.sqrt(2)))
    assert measure.attenuation_db(FREQ, h, 20e6) == pytest.approx(expected, abs=0.05)


def test_attenuation_outside_data_fails():
    with pytest.raises(MeasureError):
        measure.attenuation_db(FREQ, biquad(FREQ, 2e6, 0.707), 1e9)


def test_single_pole():
    h = 1.9e3 / (1 + 1j * FREQ / 36e6)
    assert measure.single_pole_hz(FREQ, h) == pytest.approx(36e6, rel=0.005)
    with pytest.raises(MeasureError):
        measure.single_pole_hz(FREQ, np.full(FREQ.size, 1.9e3 + 0j))


# THD

def uneven_time(stop, count, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def test_thd_known_harmonics_on_uneven_steps():
    f = 100e3
    t = uneven_time(4 / f, 8000)
    y = 1e-3 + 50e-6 * np.sin(2 * np.pi * f * t) + 0.5e-6 * np.cos(4 * np.pi * f * t) \
        + 0.25e-6 * np.sin(6 * np.pi * f * t + 1)
    assert measure.thd_pct(t, y, f) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=0.01)


def test_thd_of_pure_sine_is_small():
    f = 100e3
    t = uneven_time(3 / f, 6000)
    assert measure.thd_pct(t, 50e-6 * np.sin(2 * np.pi * f * t), f) < 1e-4


def test_thd_wrong_fundamental_is_not_small():
    f = 100e3
    t = uneven_time(4 / f, 8000)
    y = 50e-6 * np.sin(2 * np.pi * f * t)
    assert measure.thd_pct(t, y, f / 2) > 50


def test_thd_rejects_short_or_garbled_record():
    f = 100e3
    t = np.linspace(0, 0.5 / f, 100)
    with pytest.raises(MeasureError):
        measure.thd_pct(t, np.sin(2 * np.pi * f * t), f)
    t = np.linspace(0, 2 / f, 400)
    y = np.sin(2 * np.pi * f * t)
    y[7] = np.inf
    with pytest.raises(MeasureError):
        measure.thd_pct(t, y, f)


# NOISE

def test_integrated_white_noise():
    freq = np.geomspace(1e2, 1e8, 300)
    density = np.full(freq.size, 1e-9)
    assert measure.integrated_rms(freq, density, 1e3, 20e6) == \
        pytest.approx(1e-9 * math.sqrt(20e6 - 1e3), rel=1e-3)


def test_integrated_first_order_noise():
    freq = np.geomspace(1, 1e10, 2000)
    density = 1e-9 / np.sqrt(1 + (freq / 1e6) ** 2)
    # integral of 1 / (1 + (f/fc)^2) from 0 to infinity is fc pi / 2
    assert measure.integrated_rms(freq, density, 1, 1e10) == \
        pytest.approx(1e-9 * math.sqrt(1e6 * math.pi / 2), rel=0.01)


def test_integrated_noise_band_outside_data_fails():
    freq = np.geomspace(1e4, 1e7, 50)
    with pytest.raises(MeasureError):
        measure.integrated_rms(freq, np.ones(50), 1e3, 20e6)
    with pytest.raises(MeasureError):
        measure.integrated_rms(freq, -np.ones(50), 1e4, 1e7)


def test_snr():
    assert measure.snr_db(1.0, 1e-3) == pytest.approx(60.0)
    assert measure.snr_db(2.0, 1e-3) == pytest.approx(66.02, abs=0.01)
    with pytest.raises(MeasureError):
        measure.snr_db(1.0, 0.0)


# SETTLING

def test_settle_time_of_exponential():
    t = np.linspace(0, 30e-6, 30001)
    start, tau = 10e-6, 1e-6
    y = np.where(t < start, 0.0, 5e-6 * (1 - np.exp(-(t - start) / tau)))
    assert measure.settle_time(t, y, start) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_sees_late_excursion():
    t = np.linspace(0, 30e-6, 30001)
    y = np.full(t.size, 5e-6)
    y[(t > 20e-6) & (t < 21e-6)] = 4e-6
    assert measure.settle_time(t, y, 10e-6) == pytest.approx(11e-6, abs=2e-9)


def test_settle_time_rejects_zero_and_short_record():
    t = np.linspace(0, 1e-6, 10)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.zeros(10), 0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.ones(10), 2e-6)


# PHASE MARGIN

def two_pole_loop(freq, dc_gain=1e3, p1=1e3, p2=1e7):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_margin(dc_gain=1e3, p1=1e3, p2=1e7):
    # solve |T| = 1 by bisection on a log scale, then 180 + phase
    low, high = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(two_pole_loop(np.array([mid]), dc_gain, p1, p2)[0]) > 1:
            low = mid
        else:
            high = mid
    return 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2)), low


def test_phase_margin_two_poles():
    freq = np.geomspace(10, 1e10, 900)
    margin, crossover = measure.phase_margin(freq, two_pole_loop(freq))
    expected, fc = exact_margin()
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(fc, rel=0.01)


def test_phase_margin_is_not_fooled_by_inverted_sign():
    freq = np.geomspace(10, 1e10, 900)
    margin, _ = measure.phase_margin(freq, -two_pole_loop(freq, p2=2e6))
    assert margin == pytest.approx(exact_margin(p2=2e6)[0], abs=0.2)


def test_phase_margin_rejects_loop_without_crossing():
    freq = np.geomspace(10, 1e5, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole_loop(freq))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, 0.5 * np.ones(100))


def test_settle_time_of_a_bias_that_never_started():
    t = np.linspace(0, 40e-6, 4001)
    y = np.full(t.size, 2e-10)
    assert measure.settle_time(t, y, 10e-6, floor=1e-6) == pytest.approx(30e-6)
    # the same record with a started bias settles at once
    assert measure.settle_time(t, y + 5e-6, 10e-6, floor=1e-6) == 0.0


def _readings(monkeypatch, f0s):
    # the pair that each of the three fits reads, in the order of the tolerances
    calls = iter(f0s)
    monkeypatch.setattr(measure, "_dominant_pair",
                        lambda poles, residues, dc, corner: (2 * np.pi * next(calls), 0.707))


def test_pole_pair_outvotes_one_fit(monkeypatch):
    _readings(monkeypatch, [2.0e6, 2.3e6, 2.002e6])
    f0, q, *_ = measure.pole_pair(FREQ, biquad(FREQ, 2e6, 0.707))
    assert f0 == pytest.approx(2.001e6, rel=1e-9)


def test_pole_pair_fails_when_the_fits_disagree(monkeypatch):
    _readings(monkeypatch, [2.0e6, 2.3e6, 1.8e6])
    with pytest.raises(MeasureError, match="disagree"):
        measure.pole_pair(FREQ, biquad(FREQ, 2e6, 0.707))

"""Measurements on simulated responses: pole pair, -3 dB point, attenuation, THD, noise, settling."""

import math

import numpy as np


class MeasureError(ValueError):
    """A response that cannot be measured: missing, garbled, flat or out of range."""


# INPUT CHECKS

def _as_arrays(*columns, minimum=2):
    arrays = [np.asarray(c) for c in columns]
    size = arrays[0].shape
    for array in arrays:
        if array.ndim != 1 or array.shape != size:
            raise MeasureError("columns differ in length or are not one-dimensional")
        if array.size < minimum:
            raise MeasureError(f"need at least {minimum} points, got {array.size}")
        if not np.all(np.isfinite(array)):
            raise MeasureError("response holds a non-finite value")
    return arrays


def _ascending(freq):
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise strictly")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")


# DOMINANT POLE PAIR

# The response is fitted whole, 10 kHz to 300 MHz, as a rational function (AAA), and the pair is
# read from its poles. A biquad times one real pole over 0.1 to 2 f0 takes the conveyors' excess
# phase for a real pole near 11 MHz and reads the high range about 11% high, so no short model is
# fitted to a window.
FIT_TOLERANCES = (1e-7, 1e-8, 1e-9)  # AAA's rtol, against the largest |h| of the sweep
FIT_AGREEMENT = 0.005      # f0 and Q of a fit against the fits' median, relative
FIT_QUORUM = 2             # fits that must agree with the median
DOMINANCE = 0.5            # least share of the DC gain that the pair must carry
CORNER_AGREEMENT = 0.10    # the pair's own -3 dB point against the sweep's
PAIR_SPAN = 2.0            # a complex pair lies within this factor of the -3 dB point
CORNER_SPAN = 8.0          # an overdamped pair's real poles lie within this factor of it
NEAR_REAL = 0.02           # |Im p| under this share of |p|: a real pole of a fit on positive frequencies


class PolePair(tuple):
    """(f0_hz, q, excess_delay_s, dc_gain): the dominant pair, the phase delay at f0 that the
    rest of the response adds to it, and the gain at DC."""

    def __new__(cls, f0, q, excess_delay, dc):
        return super().__new__(cls, (f0, q, excess_delay, dc))

    f0 = property(lambda self: self[0])
    q = property(lambda self: self[1])
    excess_delay = property(lambda self: self[2])
    dc = property(lambda self: self[3])


def _rational_fit(s, h, tolerance):
    # imported here: scipy is slow to load and only this measurement needs it
    from scipy.interpolate import AAA

    try:
        fit = AAA(s, h, rtol=tolerance, max_terms=60)
        poles, residues = fit.poles(), fit.residues()
    except (ValueError, np.linalg.LinAlgError) as error:
        raise MeasureError(f"no rational fit of the response: {error}") from error
    miss = float(np.max(np.abs(fit(s) - h)) / np.max(np.abs(h)))
    if not miss <= 1e3 * tolerance:
        raise MeasureError(f"the rational fit misses the response by {miss:.2g} of its peak")
    return fit, np.asarray(poles), np.asarray(residues)


def _dominant_pair(poles, residues, dc, corner):
    """The pole pair that carries the most of the DC gain: the complex pole of most weight within
    PAIR_SPAN of the -3 dB point with its conjugate, or the two real poles of most weight within
    CORNER_SPAN of it (an overdamped pair), poles in the right half plane left out. The fit sees
    positive frequencies only, so a pair can come out with its two halves a little apart, or one
    half split in two; the pole of most weight is read as the pair."""
    weight = np.abs(residues / poles) / abs(dc)
    size = np.abs(poles)
    left = poles.real < 0
    real = left & (np.abs(poles.imag) <= NEAR_REAL * size)
    complex_ = left & ~real & (size >= corner / PAIR_SPAN) & (size <= corner * PAIR_SPAN)
    real &= (size >= corner / CORNER_SPAN) & (size <= corner * CORNER_SPAN)
    candidates = []
    if np.any(complex_):
        k = int(np.argmax(np.where(complex_, weight, -1)))
        # the conjugate carries the same weight
        candidates.append((2 * weight[k], poles[k], np.conj(poles[k])))
    order = [k for k in np.argsort(-weight) if real[k]]
    if len(order) >= 2:
        first, second = order[:2]
        candidates.append((weight[first] + weight[second], complex(poles[first].real), complex(poles[second].real)))
    if not candidates:
        raise MeasureError("the fit has no pole pair near the -3 dB point")
    share, p1, p2 = max(candidates, key=lambda c: c[0])
    if share < DOMINANCE:
        raise MeasureError(f"no dominant pole pair: the strongest carries {share:.2f} of the DC gain")
    w0 = math.sqrt(abs(p1 * p2))
    q = w0 / abs((p1 + p2).real)
    return w0, q


def biquad_f3db(f0, q):
    """The -3 dB frequency of an all-pole biquad at f0 and Q."""
    a = 1 - 1 / (2 * q * q)
    return f0 * math.sqrt(a + math.sqrt(a * a + 1))


def pole_pair(freq, h):
    """f0 and Q of the dominant complex pole pair of a low-pass response, from rational fits of
    the whole sweep at three tolerances (the mean of those within FIT_AGREEMENT of their median,
    at least FIT_QUORUM of them), checked against the sweep's -3 dB point.
    Returns PolePair(f0_hz, q, excess_delay_s, dc_gain).
    """
    freq, h = _as_arrays(freq, h, minimum=8)
    _ascending(freq)
    magnitude = np.abs(h)
    if magnitude[0] <= 0:
        raise MeasureError("zero response at the lowest frequency")
    if 20 * math.log10(magnitude.max() / max(magnitude.min(), 1e-300)) < 6:
        raise MeasureError("flat response: less than 6 dB of variation")
    corner = f_3db(freq, h)

    s = 2j * math.pi * freq
    readings = []
    for tolerance in FIT_TOLERANCES:
        fit, poles, residues = _rational_fit(s, h, tolerance)
        dc = complex(fit(np.array([0j]))[0])
        try:
            readings.append((*_dominant_pair(poles, residues, dc, 2 * math.pi * corner), dc.real))
        except MeasureError as error:
            failure = error
    # the median of the fits that found a pair; most of them must agree with it, so that one fit
    # whose tolerance suits the response badly is outvoted
    if not readings:
        raise failure
    w0s, qs, dcs = (np.array(column) for column in zip(*readings))
    w0, q, dc = float(np.median(w0s)), float(np.median(qs)), float(np.median(dcs))
    agree = (np.abs(w0s / w0 - 1) <= FIT_AGREEMENT) & (np.abs(qs / q - 1) <= FIT_AGREEMENT)
    if np.count_nonzero(agree) < FIT_QUORUM:
        raise MeasureError("the fits disagree: f0 " + ", ".join(f"{w / 2 / math.pi:.5g}" for w in w0s)
                           + " Hz, Q " + ", ".join(f"{x:.4f}" for x in qs))
    w0, q, dc = float(np.mean(w0s[agree])), float(np.mean(qs[agree])), float(np.mean(dcs[agree]))
    f0 = w0 / (2 * math.pi)
    if not (freq[0] <= f0 <= freq[-1]):
        raise MeasureError(f"fitted f0 {f0:.4g} Hz lies outside the data")
    if abs(corner / biquad_f3db(f0, q) - 1) > CORNER_AGREEMENT:
        raise MeasureError(f"the pair at {f0:.4g} Hz, Q {q:.3f} does not set the -3 dB point "
                           f"{corner:.4g} Hz")

    # what the rest of the response adds to the pair's phase at f0, as a delay
    pair = 1 / ((1j * freq / f0) ** 2 + 1j * freq / (f0 * q) + 1)
    rest = np.unwrap(np.angle(h / (dc * pair)))
    excess = -float(np.interp(math.log(f0), np.log(freq), rest)) / w0
    return PolePair(f0, q, excess, dc)


# SIMPLE FREQUENCY-DOMAIN FIGURES

def _log_interp(freq, values, at):
    if not (freq[0] <= at <= freq[-1]):
        raise MeasureError(f"{at:.4g} Hz lies outside {freq[0]:.4g}..{freq[-1]:.4g} Hz")
    return np.interp(math.log(at), np.log(freq), values)


def f_3db(freq, h):
    """First frequency where |h| falls 3.01 dB below its value at the lowest frequency."""
    freq, h = _as_arrays(freq, h)
    _ascending(freq)
    db = 20 * np.log10(np.maximum(np.abs(h), 1e-300))
    level = db[0] - 10 * math.log10(2)
    below = np.nonzero(db < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls by 3 dB")
    k = below[0]
    return math.exp(np.interp(level, [db[k], db[k - 1]], [math.log(freq[k]), math.log(freq[k - 1])]))


def attenuation_db(freq, h, at):
    """|h| at the lowest frequency over |h| at `at`, in dB."""
    freq, h = _as_arrays(freq, h)
    _ascending(freq)
    db = 20 * np.log10(np.maximum(np.abs(h), 1e-300))
    return float(db[0] - _log_interp(freq, db, at))


def single_pole_hz(freq, h):
    """Pole of a first-order response h = R / (1 + j f / fp), from where its phase reaches -45 degrees."""
    freq, h = _as_arrays(freq, h)
    _ascending(freq)
    phase = np.unwrap(np.angle(h / h[0]))
    below = np.nonzero(phase <= -math.pi / 4)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the phase never reaches -45 degrees")
    k = below[0]
    return math.exp(np.interp(-math.pi / 4, [phase[k], phase[k - 1]],
                              [math.log(freq[k]), math.log(freq[k - 1])]))


# THD

def harmonics(time, signal, fundamental, count=7, periods=None):
    """Amplitudes of harmonics 1..count, by a least-squares fit over whole periods at the end.

    The samples may be unevenly spaced (a transient solver's); each is weighted by its share of time.
    """
    time, signal = _as_arrays(time, signal, minimum=16)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if fundamental <= 0:
        raise MeasureError("fundamental must be positive")
    period = 1.0 / fundamental
    whole = int(math.floor((time[-1] - time[0]) / period + 1e-9))
    if periods is not None:
        whole = min(whole, periods)
    if whole < 1:
        raise MeasureError("less than one period of signal")
    start = time[-1] - whole * period
    keep = time >= start - 1e-15
    t, y = time[keep], signal[keep]
    if t.size < 4 * count + 4:
        raise MeasureError("too few samples for the harmonics asked")
    weight = np.gradient(t)
    omega = 2 * math.pi * fundamental
    columns = [np.ones_like(t)]
    for k in range(1, count + 1):
        columns += [np.cos(k * omega * t), np.sin(k * omega * t)]
    matrix = np.column_stack(columns) * np.sqrt(weight)[:, None]
    solution, *_ = np.linalg.lstsq(matrix, y * np.sqrt(weight), rcond=None)
    return np.hypot(solution[1::2], solution[2::2])


def thd_pct(time, signal, fundamental, count=7, periods=None):
    """Total harmonic distortion in percent, harmonics 2..count over the fundamental."""
    amplitude = harmonics(time, signal, fundamental, count, periods)
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    return float(100 * math.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])


# NOISE

def integrated_rms(freq, density, low, high):
    """rms of a noise density (unit/sqrt(Hz)) integrated from low to high, trapezoid on the power."""
    freq, density = _as_arrays(freq, density)
    _ascending(freq)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if low >= high or low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:.4g}..{high:.4g} Hz is not inside the data")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def snr_db(signal_rms, noise_rms):
    if not (signal_rms > 0 and noise_rms > 0):
        raise MeasureError("signal and noise must both be positive")
    return 20 * math.log10(signal_rms / noise_rms)


# SETTLING

def settle_time(time, signal, start, tolerance=0.01, floor=0.0):
    """Time after `start` from which signal stays within tolerance of its last value.

    A last value below `floor` in magnitude has not started at all: the whole record after
    `start` is returned, a lower bound on the settling time.
    """
    time, signal = _as_arrays(time, signal)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    if time[-1] <= start:
        raise MeasureError("the record ends before the start time")
    final = signal[-1]
    if floor > 0 and abs(final) <= floor:
        return float(time[-1] - start)
    if final == 0:
        raise MeasureError("final value is zero: nothing settled")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    # the last excursion ends between samples last and last + 1
    last = outside[-1]
    return max(0.0, float(time[last + 1]) - start)


# LOOP STABILITY

def phase_margin(freq, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (negative feedback:
    the loop is T, and the margin is 180 degrees plus the phase of T where |T| falls through 1)."""
    freq, loop_gain = _as_arrays(freq, loop_gain)
    _ascending(freq)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1")
    k = below[0]
    log_mag = np.log(magnitude)
    crossover = math.exp(np.interp(0.0, [log_mag[k], log_mag[k - 1]],
                                   [math.log(freq[k]), math.log(freq[k - 1])]))
    # phase referred to the DC phase of a negative-feedback loop (T(0) > 0 as written)
    phase = np.unwrap(np.angle(loop_gain / np.sign(loop_gain[0].real or 1.0)))
    at = np.interp(math.log(crossover), np.log(freq), phase)
    return float(180.0 + math.degrees(at)), crossover

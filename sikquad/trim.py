"""Production trim of f0: measure at codes 16 and 48 (low range), fit f0 ~ I0^n, pick the code,
then keep the code or its neighbour, whichever has the smaller worse error of the two ranges.

Run by signoff as the command bench `trim`:  python3 -m sikquad.trim
"""

import collections
import dataclasses
import math
import sys

from . import filterbench, measure, spice
from .design import CODES, F0_HIGH, F0_LOW, N0, TRIM_CODES, TRIM_TEMPERATURE

RANGE_RATIO = F0_HIGH / F0_LOW


class TrimError(RuntimeError):
    """The response does not allow a trim: missing, flat, falling or out of range."""


@dataclasses.dataclass
class TrimResult:
    code: int
    f0: float              # Hz at the chosen code, low range
    exponent: float        # n of f0 ~ I0^n
    measured: dict         # code -> f0 in Hz, low range, every code measured
    f0_high: float = None  # Hz at the chosen code, high range (None: not weighed)
    measured_high: dict = dataclasses.field(default_factory=dict)


def relative_current(code, n0=N0):
    return n0 + code


def fit_power_law(f_low_code, f_high_code, codes=TRIM_CODES, n0=N0):
    """Exponent n and prefactor of f0 = A (N0 + code)^n through two measured points."""
    for f in (f_low_code, f_high_code):
        if f is None or not math.isfinite(f) or f <= 0:
            raise TrimError(f"no usable f0 at the trim codes: {f_low_code}, {f_high_code}")
    ratio = relative_current(codes[1], n0) / relative_current(codes[0], n0)
    n = math.log(f_high_code / f_low_code) / math.log(ratio)
    if n <= 0:
        raise TrimError(f"f0 does not rise with I0 (n = {n:.3f}): "
                        f"{f_low_code:.4g} Hz at {codes[0]}, {f_high_code:.4g} Hz at {codes[1]}")
    if n < 0.1:
        raise TrimError(f"f0 is flat against I0 (n = {n:.3f}): the trim has no authority")
    prefactor = f_low_code / relative_current(codes[0], n0) ** n
    return n, prefactor


def exact_code(target, n, prefactor, n0=N0):
    """The unrounded code of f0 = A (N0 + code)^n at target, inside the code range or not."""
    return (target / prefactor) ** (1.0 / n) - n0


def code_for(target, n, prefactor, n0=N0):
    """The nearest code for target, and the unrounded value."""
    exact = exact_code(target, n, prefactor, n0)
    code = int(round(exact))
    if code < CODES.start or code >= CODES.stop:
        raise TrimError(f"the target needs code {exact:.1f}, outside {CODES.start}..{CODES.stop - 1}")
    return code, exact


def _reader(measure_f0, store, name):
    """measure_f0 with its readings kept in store; a failed or unusable reading stops the trim."""
    def f0_at(code):
        if code not in store:
            try:
                value = measure_f0(code)
            except (measure.MeasureError, spice.SpiceError) as error:
                raise TrimError(f"no {name}f0 at code {code}: {error}") from error
            if value is None or not math.isfinite(value) or value <= 0:
                raise TrimError(f"no usable {name}f0 at code {code}: {value}")
            store[code] = value
        return store[code]
    return f0_at


def _rises(code, neighbour, f_code, f_neighbour, name):
    if (f_neighbour - f_code) * (1 if neighbour > code else -1) <= 0:
        raise TrimError(f"{name}f0 does not rise from code {min(code, neighbour)} to "
                        f"{max(code, neighbour)}: non-monotonic response")


def production_trim(measure_f0, target=F0_LOW, n0=N0, measure_f0_high=None, target_high=F0_HIGH):
    """Trim with measure_f0(code) -> f0 in Hz (low range): the code from the two trim codes, then
    one neighbour, on the side the low range asks for. With measure_f0_high(code) (high range) the
    code or the neighbour is kept by its worse range error, max(|f0_lo err|, |f0_hi err|);
    without it, by the low range's error alone."""
    measured, measured_high = {}, {}
    low = _reader(measure_f0, measured, "")
    high = None if measure_f0_high is None else _reader(measure_f0_high, measured_high, "high-range ")

    def worse(code):
        errors = [abs(low(code) / target - 1)]
        if high is not None:
            errors.append(abs(high(code) / target_high - 1))
        return max(errors)

    n, prefactor = fit_power_law(low(TRIM_CODES[0]), low(TRIM_CODES[1]), n0=n0)
    code, _ = code_for(target, n, prefactor, n0)
    neighbour = code + 1 if low(code) < target else code - 1
    if CODES.start <= neighbour < CODES.stop:
        _rises(code, neighbour, low(code), low(neighbour), "")
        if high is not None:
            _rises(code, neighbour, high(code), high(neighbour), "high-range ")
        if worse(neighbour) < worse(code):
            code = neighbour
    return TrimResult(code=code, f0=low(code), exponent=n, measured=dict(measured),
                      f0_high=None if high is None else high(code), measured_high=dict(measured_high))


def error_pct(f0, target):
    return 100.0 * (f0 / target - 1.0)


def _usable(*values):
    for value in values:
        if value is None or not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"no usable frequency: {values}")


def ratio_err_pct(f_low, f_high, ratio=RANGE_RATIO):
    """The range ratio's error, f_hi / (4 f_lo) - 1, in percent."""
    _usable(f_low, f_high)
    return 100.0 * (f_high / (ratio * f_low) - 1.0)


def corner_f0_pct(corner, f0):
    """The -3 dB frequency against the pole pair's f0, corner / f0 - 1, in percent."""
    _usable(corner, f0)
    return 100.0 * (corner / f0 - 1.0)


# COMMAND BENCH

# f0 and Q of the dominant pole pair and the -3 dB frequency (the corner the user reads), in Hz
Reading = collections.namedtuple("Reading", "f0 q corner")
RANGE_NAMES = {False: "lo", True: "hi"}


def read_response(freq, gain):
    f0, q, _, _ = measure.pole_pair(freq, gain)
    return Reading(f0, q, measure.f_3db(freq, gain))


def readings(setup, cases, name):
    """f0, Q and corner of each case, all cases in one ngspice run: {tag: Reading}."""
    responses = filterbench.ac_responses(setup, cases, name)
    return {tag: read_response(freq, gain) for tag, (freq, gain) in responses.items()}


def pole_pairs(setup, cases, name):
    """f0 and Q of each case, all cases in one ngspice run: {tag: (f0, q)}."""
    return {tag: found[:2] for tag, found in readings(setup, cases, name).items()}


class LowRange:
    """f0, Q and corner of the low range at the trim temperature by code, for production_trim: the
    two trim codes in one ngspice run, and a code asked for later with both its neighbours in one
    run (the trim then asks for one of them), so that the models are read twice, not four times."""

    RANGES = (False,)

    def __init__(self, setup, temp=TRIM_TEMPERATURE):
        self.setup, self.temp = setup, temp
        self.found = {}     # (code, high range) -> Reading

    def reading(self, code, high_range=False):
        if (code, False) not in self.found:
            if not self.found and code in TRIM_CODES:
                batch = list(TRIM_CODES)
            else:
                batch = [c for c in (code - 1, code, code + 1) if c in CODES and (c, False) not in self.found]
            cases = [filterbench.Case(f"{RANGE_NAMES[high]}_c{c}", c, high, self.temp)
                     for c in batch for high in self.RANGES]
            prefix = "_".join(RANGE_NAMES[high] for high in self.RANGES)
            found = readings(self.setup, cases, f"{prefix}_c{batch[0]}_to_c{batch[-1]}")
            self.found.update({(case.code, case.high_range): found[case.tag] for case in cases})
        if (code, high_range) not in self.found:
            raise measure.MeasureError(f"the {RANGE_NAMES[high_range]} range is not measured here")
        return self.found[(code, high_range)]

    def __call__(self, code):
        return self.reading(code).f0

    def q(self, code):
        return self.reading(code).q


class BothRanges(LowRange):
    """Both ranges at each code in the same runs: the high range at the trim codes gives the range
    ratio there, and at the code and its neighbour it lets the trim weigh both ranges."""

    RANGES = (False, True)

    def high(self, code):
        return self.reading(code, True).f0


def trimmed(setup, temp=TRIM_TEMPERATURE):
    """The production trim on the transistors, both ranges weighed: (TrimResult, BothRanges)."""
    ranges = BothRanges(setup, temp)
    return production_trim(ranges, measure_f0_high=ranges.high), ranges


def print_corners(ranges, code):
    """f0, Q and the -3 dB frequency of both ranges at the trimmed code, side by side."""
    lo, hi = ranges.reading(code, False), ranges.reading(code, True)
    for name, found, target in (("lo", lo, F0_LOW), ("hi", hi, F0_HIGH)):
        print(f"f0_{name}_mhz = {found.f0 / 1e6:.5f}")
        print(f"corner_{name}_mhz = {found.corner / 1e6:.5f}")
        print(f"q_{name} = {found.q:.4f}")
        print(f"corner_{name}_err_pct = {error_pct(found.corner, target):.4f}")
        corner_f0 = corner_f0_pct(found.corner, found.f0)
        print(f"corner_f0_{name}_pct = {corner_f0:.4f}")
        # under the common name too: the row holds both ranges
        print(f"corner_f0_pct = {corner_f0:.4f}")


def print_ratios(ranges, code):
    """f_hi / (4 f_lo) - 1 at the two trim codes and at the trimmed code."""
    for name, at in ((f"c{TRIM_CODES[0]}", TRIM_CODES[0]), (f"c{TRIM_CODES[1]}", TRIM_CODES[1]),
                     ("trimmed", code)):
        ratio = ratio_err_pct(ranges(at), ranges.high(at))
        print(f"ratio_{name}_pct = {ratio:.4f}")
        print(f"ratio_err_pct = {ratio:.4f}")


def main():
    try:
        setup = filterbench.Setup.from_environment()
        result, ranges = trimmed(setup)
        print(f"exponent_n = {result.exponent:.4f}")
        for code, f0 in sorted(result.measured.items()):
            print(f"f0_at_code_{code}_mhz = {f0 / 1e6:.5f}")
        for code, f0 in sorted(result.measured_high.items()):
            print(f"f0_hi_at_code_{code}_mhz = {f0 / 1e6:.5f}")
        print(f"code = {result.code}")
        print(f"f0_lo_err_pct = {error_pct(result.f0, F0_LOW):.4f}")
        print(f"f0_hi_err_pct = {error_pct(result.f0_high, F0_HIGH):.4f}")
        print_corners(ranges, result.code)
        print_ratios(ranges, result.code)
        # both ranges at -40 and 85 C at the code, in one run
        temps = [(f"{RANGE_NAMES[high]}_{temp:+.0f}", high, temp, target)
                 for temp in (-40.0, 85.0) for high, target in ((False, F0_LOW), (True, F0_HIGH))]
        cases = [filterbench.Case(tag, result.code, high, temp) for tag, high, temp, _ in temps]
        found = readings(setup, cases, "at_code")
        qs = [ranges.q(result.code), ranges.reading(result.code, True).q]
        for tag, high, temp, target in temps:
            err = error_pct(found[tag].f0, target)
            # once under the common name (every case judged) and once under the case's own,
            # one value a sample, for the statistics over mismatch samples
            print(f"f0_temp_err_pct = {err:.4f}")
            print(f"f0_temp_{RANGE_NAMES[high]}_{'cold' if temp < 0 else 'hot'}_pct = {err:.4f}")
            qs.append(found[tag].q)
        for q in qs:
            print(f"q = {q:.4f}")
    except (TrimError, measure.MeasureError, spice.SpiceError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

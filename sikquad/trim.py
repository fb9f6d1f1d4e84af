"""Production trim of f0: measure at codes 16 and 48 (low range), fit f0 ~ I0^n, pick the code.

Run by signoff as the command bench `trim`:  python3 -m sikquad.trim
"""

import dataclasses
import math
import sys

from . import filterbench, measure, spice
from .design import CODES, F0_HIGH, F0_LOW, N0, TRIM_CODES, TRIM_TEMPERATURE


class TrimError(RuntimeError):
    """The response does not allow a trim: missing, flat, falling or out of range."""


@dataclasses.dataclass
class TrimResult:
    code: int
    f0: float              # Hz at the chosen code
    exponent: float        # n of f0 ~ I0^n
    measured: dict         # code -> f0 in Hz, every code measured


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


def production_trim(measure_f0, target=F0_LOW, n0=N0):
    """Trim with measure_f0(code) -> f0 in Hz (low range). One neighbour of the code is checked."""
    measured = {}

    def f0_at(code):
        if code not in measured:
            try:
                measured[code] = measure_f0(code)
            except (measure.MeasureError, spice.SpiceError) as error:
                raise TrimError(f"no f0 at code {code}: {error}") from error
        return measured[code]

    n, prefactor = fit_power_law(f0_at(TRIM_CODES[0]), f0_at(TRIM_CODES[1]), n0=n0)
    code, _ = code_for(target, n, prefactor, n0)
    f_code = f0_at(code)
    neighbour = code + 1 if f_code < target else code - 1
    if CODES.start <= neighbour < CODES.stop:
        f_neighbour = f0_at(neighbour)
        if (f_neighbour - f_code) * (1 if neighbour > code else -1) <= 0:
            raise TrimError(f"f0 does not rise from code {min(code, neighbour)} to "
                            f"{max(code, neighbour)}: non-monotonic response")
        if abs(f_neighbour - target) < abs(f_code - target):
            code, f_code = neighbour, f_neighbour
    return TrimResult(code=code, f0=f_code, exponent=n, measured=dict(measured))


def error_pct(f0, target):
    return 100.0 * (f0 / target - 1.0)


# COMMAND BENCH

def _pole_pair(setup, tag, code, high_range, temp):
    freq, gain = filterbench.ac_response(setup, tag, code, high_range, temp)
    f0, q, _, _ = measure.pole_pair(freq, gain)
    return f0, q


def main():
    try:
        setup = filterbench.Setup.from_environment()
        low_range = {}

        def low_f0(code):
            low_range[code] = _pole_pair(setup, f"lo_c{code}", code, False, TRIM_TEMPERATURE)
            return low_range[code][0]

        result = production_trim(low_f0)
        print(f"exponent_n = {result.exponent:.4f}")
        for code, f0 in sorted(result.measured.items()):
            print(f"f0_at_code_{code}_mhz = {f0 / 1e6:.5f}")
        print(f"code = {result.code}")
        print(f"f0_lo_err_pct = {error_pct(result.f0, F0_LOW):.4f}")
        q_lo = low_range[result.code][1]
        f0_hi, q_hi = _pole_pair(setup, "hi_27", result.code, True, TRIM_TEMPERATURE)
        print(f"f0_hi_err_pct = {error_pct(f0_hi, F0_HIGH):.4f}")
        qs = [q_lo, q_hi]
        for temp in (-40.0, 85.0):
            for high, target in ((False, F0_LOW), (True, F0_HIGH)):
                f0, q = _pole_pair(setup, f"{'hi' if high else 'lo'}_{temp:+.0f}", result.code, high, temp)
                err = error_pct(f0, target)
                # once under the common name (every case judged) and once under the case's own,
                # one value a sample, for the statistics over mismatch samples
                print(f"f0_temp_err_pct = {err:.4f}")
                print(f"f0_temp_{'hi' if high else 'lo'}_{'cold' if temp < 0 else 'hot'}_pct = {err:.4f}")
                qs.append(q)
        for q in qs:
            print(f"q = {q:.4f}")
    except (TrimError, measure.MeasureError, spice.SpiceError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

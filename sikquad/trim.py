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


def pole_pairs(setup, cases, name):
    """f0 and Q of each case, all cases in one ngspice run: {tag: (f0, q)}."""
    responses = filterbench.ac_responses(setup, cases, name)
    return {tag: measure.pole_pair(freq, gain)[:2] for tag, (freq, gain) in responses.items()}


class LowRange:
    """f0 and Q of the low range at the trim temperature by code, for production_trim: the two
    trim codes in one ngspice run, and a code asked for later with both its neighbours in one
    run (the trim then asks for one of them), so that the models are read twice, not four times."""

    def __init__(self, setup, temp=TRIM_TEMPERATURE):
        self.setup, self.temp = setup, temp
        self.measured = {}

    def __call__(self, code):
        if code not in self.measured:
            if not self.measured and code in TRIM_CODES:
                batch = list(TRIM_CODES)
            else:
                batch = [c for c in (code - 1, code, code + 1) if c in CODES and c not in self.measured]
            cases = [filterbench.Case(f"lo_c{c}", c, False, self.temp) for c in batch]
            found = pole_pairs(self.setup, cases, f"lo_c{batch[0]}_to_c{batch[-1]}")
            self.measured.update({c: found[f"lo_c{c}"] for c in batch})
        return self.measured[code][0]

    def q(self, code):
        return self.measured[code][1]


def main():
    try:
        setup = filterbench.Setup.from_environment()
        low_range = LowRange(setup)
        result = production_trim(low_range)
        print(f"exponent_n = {result.exponent:.4f}")
        for code, f0 in sorted(result.measured.items()):
            print(f"f0_at_code_{code}_mhz = {f0 / 1e6:.5f}")
        print(f"code = {result.code}")
        print(f"f0_lo_err_pct = {error_pct(result.f0, F0_LOW):.4f}")
        q_lo = low_range.q(result.code)
        # the high range at 27 C and both ranges at -40 and 85 C at the code, in one run
        temps = [(f"{'hi' if high else 'lo'}_{temp:+.0f}", high, temp, target)
                 for temp in (-40.0, 85.0) for high, target in ((False, F0_LOW), (True, F0_HIGH))]
        cases = [filterbench.Case("hi_27", result.code, True, TRIM_TEMPERATURE)]
        cases += [filterbench.Case(tag, result.code, high, temp) for tag, high, temp, _ in temps]
        found = pole_pairs(setup, cases, "at_code")
        f0_hi, q_hi = found["hi_27"]
        print(f"f0_hi_err_pct = {error_pct(f0_hi, F0_HIGH):.4f}")
        qs = [q_lo, q_hi]
        for tag, high, temp, target in temps:
            f0, q = found[tag]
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

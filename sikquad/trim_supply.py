"""f0 at the supply ends with the code that the production trim chose at 1.80 V, both ranges.

Run by signoff as the command bench `trim_supply`:  python3 -m sikquad.trim_supply
The corner gives the process, the passives and the temperature; the supply is the bench's own.
"""

import dataclasses
import math
import sys

from . import filterbench, measure, spice, trim
from .design import F0_LOW

TRIM_SUPPLY = 1.80
SUPPLY_ENDS = (1.71, 1.89)


def supply_errors(f0_by_supply, nominal=TRIM_SUPPLY, ends=SUPPLY_ENDS):
    """Percent change of f0 at each supply end against its value at the nominal supply."""
    if nominal not in f0_by_supply:
        raise measure.MeasureError(f"no f0 at the nominal supply {nominal} V")
    reference = f0_by_supply[nominal]
    errors = {}
    for vdd in ends:
        f0 = f0_by_supply.get(vdd)
        for value in (reference, f0):
            if value is None or not math.isfinite(value) or value <= 0:
                raise measure.MeasureError(f"no usable f0 at {vdd} V and {nominal} V: {f0}, {reference}")
        errors[vdd] = 100.0 * (f0 / reference - 1.0)
    return errors


def main():
    try:
        setup = filterbench.Setup.from_environment()
        at = {vdd: dataclasses.replace(setup, vdd=vdd) for vdd in (TRIM_SUPPLY, *SUPPLY_ENDS)}

        # the production trim at 1.80 V, both ranges weighed, as the trim bench does
        result, _ = trim.trimmed(at[TRIM_SUPPLY], setup.temp)
        print(f"code = {result.code}")
        print(f"f0_lo_err_pct = {trim.error_pct(result.f0, F0_LOW):.4f}")
        # the other supplies at the code, both ranges, in one run
        cases = [filterbench.Case(f"{'hi' if high else 'lo'}_{vdd:.2f}v", result.code, high, setup.temp, vdd)
                 for high in (False, True) for vdd in SUPPLY_ENDS]
        found = trim.pole_pairs(at[TRIM_SUPPLY], cases, "at_code")
        for high in (False, True):
            name = "hi" if high else "lo"
            f0 = {TRIM_SUPPLY: result.f0_high if high else result.f0}
            f0.update({vdd: found[f"{name}_{vdd:.2f}v"][0] for vdd in SUPPLY_ENDS})
            for vdd, error in supply_errors(f0).items():
                print(f"f0_supply_{name}_{int(round(vdd * 100))}_pct = {error:.4f}")
                print(f"f0_supply_err_pct = {error:.4f}")
    except (trim.TrimError, measure.MeasureError, spice.SpiceError) as error:
        print(f"trim_supply failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""THD of the output current at the production-trimmed code, both ranges.

Run by signoff as the command bench `thd`:  python3 -m sikquad.thd [--code N] [--amplitudes A,B,...]
With --code the production trim is skipped and THD is taken at code N. With --amplitudes (peak input
currents in uA) THD is taken at each of them instead of at 50 uA, and printed as
thd_pct_<range>_<amplitude>ua.
"""

import argparse
import sys

import numpy as np

from . import filterbench, measure, spice, trim
from .design import CODES, THD_FREQUENCY

# The last of the two periods that filterbench.sine_response runs: the filter settles within
# microseconds of the sine's start (f0 is above 0.6 MHz at every code). Measured over the last
# three of four periods, tt, ss_cold, ff_hot and sf_cold_lv_low read the same THD to four digits.
MEASURED_PERIODS = 1
LARGEST_AMPLITUDE_UA = 200


def peak_magnitude(time, signal, frequency, periods):
    """Largest |signal| over the last `periods` whole periods of the record."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise measure.MeasureError("time and signal differ in length or hold fewer than 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise strictly")
    if frequency <= 0 or periods <= 0:
        raise measure.MeasureError("frequency and periods must be positive")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise measure.MeasureError(f"the record is shorter than {periods} periods")
    keep = time >= time[-1] - span * (1 + 1e-9)
    return float(np.max(np.abs(signal[keep])))


def code_argument(text):
    code = int(text)
    if code not in CODES:
        raise argparse.ArgumentTypeError(f"trim code {code} is outside 0..63")
    return code


def amplitudes_argument(text):
    """A comma-separated list of distinct whole peak currents in uA, 1 to LARGEST_AMPLITUDE_UA."""
    amplitudes = []
    for field in text.split(","):
        field = field.strip()
        if not field.isdigit():
            raise argparse.ArgumentTypeError(f"amplitude {field!r} is not a whole number of uA")
        amplitude = int(field)
        if not 1 <= amplitude <= LARGEST_AMPLITUDE_UA:
            raise argparse.ArgumentTypeError(f"amplitude {amplitude} uA is outside 1..{LARGEST_AMPLITUDE_UA}")
        if amplitude in amplitudes:
            raise argparse.ArgumentTypeError(f"amplitude {amplitude} uA is listed twice")
        amplitudes.append(amplitude)
    return amplitudes


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sikquad.thd")
    parser.add_argument("--code", type=code_argument, default=None,
                        help="measure at this trim code instead of the production trim's")
    parser.add_argument("--amplitudes", type=amplitudes_argument, default=None,
                        help="peak input currents in uA, comma-separated, in place of 50 uA")
    return parser.parse_args(argv)


def amplitude_sweep(setup, code, amplitudes):
    for high in (False, True):
        name = "hi" if high else "lo"
        for amplitude in amplitudes:
            time, current, _ = filterbench.sine_response(setup, f"sine_{name}_{amplitude}ua", code, high,
                                                         setup.temp, amplitude=amplitude * 1e-6)
            thd = measure.thd_pct(time, current, THD_FREQUENCY, periods=MEASURED_PERIODS)
            print(f"thd_pct_{name}_{amplitude}ua = {thd:.4f}")


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        setup = filterbench.Setup.from_environment()

        # trimmed at 27 C as in production, then run at the corner's temperature
        if arguments.code is None:
            code = trim.trimmed(setup)[0].code
        else:
            code = arguments.code
        print(f"code = {code}")
        if arguments.amplitudes is not None:
            amplitude_sweep(setup, code, arguments.amplitudes)
            return 0
        for high in (False, True):
            name = "hi" if high else "lo"
            time, current, buffer = filterbench.sine_response(setup, f"sine_{name}", code, high, setup.temp)
            # the first of the two periods holds the input's start and is left out
            thd = measure.thd_pct(time, current, THD_FREQUENCY, periods=MEASURED_PERIODS)
            amplitude = measure.harmonics(time, current, THD_FREQUENCY, count=1, periods=MEASURED_PERIODS)[0]
            print(f"out_peak_ua_{name} = {amplitude * 1e6:.3f}")
            print(f"vcm_peak_ua = {peak_magnitude(time, buffer, THD_FREQUENCY, MEASURED_PERIODS) * 1e6:.3f}")
            print(f"thd_pct = {thd:.4f}")
    except (trim.TrimError, measure.MeasureError, spice.SpiceError) as error:
        print(f"thd failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

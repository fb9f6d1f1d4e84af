"""Datasheet curves from `signoff sim ... --samples 0` run folders (make plots), cccii and trim_mirror extracted.

Writes doc/response_corners.png, doc/thd_amplitude.png, doc/noise_density.png and doc/startup.png:

    python3 -m sikquad.plots response RUN doc/response_corners.png   trim bench, tt, ss_cold, ff_hot
    python3 -m sikquad.plots thd RUN doc/thd_amplitude.png            thd_amplitude bench, same corners
    python3 -m sikquad.plots noise RUN doc/noise_density.png          noise bench, tt
    python3 -m sikquad.plots startup RUN doc/startup.png              startup bench, tt, ss_cold, ff_hot

RUN is the folder given to signoff sim as --out. A missing run folder, log or table stops it.
"""

import math
import pathlib
import re
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, spice  # noqa: E402
from .design import CODES, NOISE_BAND, TRIM_TEMPERATURE  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RANGES = (("lo", "RANGE 0", "-"), ("hi", "RANGE 1", "--"))
SIZE = (6.0, 3.6)  # in
DPI = 100

# benches/startup.sp ramps VDD from 0 over 10 us; a bias that runs gives I0 of 5 uA or more
RAMP_END = 10e-6  # s
STARTED = 1e-6    # A
SETTLE_TOLERANCE = 0.01


class PlotError(RuntimeError):
    """A run folder, log or table that is missing or cannot be read."""


# RUN FOLDERS

def run_folder(run, bench, corner):
    """The one run folder of `bench` at `corner`, without mismatch, in a signoff sim --out folder.

    Benches whose rows are held at 27 C (trim) run in CORNER_temp_27; the others in CORNER.
    """
    bench_folder = pathlib.Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder} is missing: signoff sim {bench} did not run into {run}")
    names = (corner, f"{corner}_temp_{TRIM_TEMPERATURE:g}")
    found = [bench_folder / name for name in names if (bench_folder / name).is_dir()]
    if len(found) != 1:
        wanted = " or ".join(str(bench_folder / name) for name in names)
        raise PlotError(f"{wanted}: {'neither' if not found else 'both'} found")
    return found[0]


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


def figures(path):
    """Every figure printed as `name = number` in a run's log: name -> list of values in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}:{number}: {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match.group(1)} is not finite")
        found.setdefault(match.group(1), []).append(value)
    return found


def trimmed_code(found, path):
    """The code printed once by the production trim."""
    codes = found.get("code", [])
    if len(codes) != 1:
        raise PlotError(f"{path}: {len(codes)} trim codes printed, expected one")
    code = codes[0]
    if code != int(code) or int(code) not in CODES:
        raise PlotError(f"{path}: trim code {code:g} is not one of 0..63")
    return int(code)


def read_gain(path):
    freq, (gain,) = spice.complex_columns(spice.read_table(path, 4), 1)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: frequencies must be positive and rise strictly")
    return freq, gain


THD_NAME = re.compile(r"^thd_pct_(lo|hi)_(\d+)ua$")


def thd_sweep(found, path):
    """THD against peak input amplitude from the thd_amplitude bench's figures.

    Returns {"lo": (amplitudes in uA, THD in %), "hi": (...)}, amplitudes rising; both ranges must
    hold the same two or more amplitudes, each printed once.
    """
    sweep = {"lo": {}, "hi": {}}
    for name, values in found.items():
        match = THD_NAME.match(name)
        if not match:
            if name.startswith("thd_pct"):
                raise PlotError(f"{path}: {name} is not thd_pct_<lo|hi>_<amplitude>ua")
            continue
        if len(values) != 1:
            raise PlotError(f"{path}: {name} printed {len(values)} times")
        if values[0] < 0:
            raise PlotError(f"{path}: {name} is negative")
        sweep[match.group(1)][int(match.group(2))] = values[0]
    if set(sweep["lo"]) != set(sweep["hi"]):
        raise PlotError(f"{path}: the ranges hold different amplitudes")
    if len(sweep["lo"]) < 2:
        raise PlotError(f"{path}: fewer than two amplitudes of thd_pct_<range>_<amplitude>ua")
    result = {}
    for name, points in sweep.items():
        amplitudes = np.array(sorted(points), dtype=float)
        result[name] = (amplitudes, np.array([points[int(a)] for a in amplitudes]))
    return result


def startup_currents(path):
    """Time and the magnitudes of the I0 source and sink currents from the startup bench's table
    (time and value of the source, the sink and the supply current)."""
    table = spice.read_table(path, 6)
    if not (np.array_equal(table[:, 0], table[:, 2]) and np.array_equal(table[:, 0], table[:, 4])):
        raise PlotError(f"{path}: time columns disagree")
    if table.shape[0] < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise PlotError(f"{path}: time must not fall")
    return table[:, 0], np.abs(table[:, 1]), np.abs(table[:, 3])


def settle_point(time, current):
    """Where current enters and stays within 1% of its final value: (s after the ramp, time, current)."""
    if abs(current[-1]) <= STARTED:
        raise PlotError(f"I0 ends at {abs(current[-1]) * 1e6:.3f} uA: the bias did not start")
    after_ramp = measure.settle_time(time, current, RAMP_END, SETTLE_TOLERANCE, floor=STARTED)
    at = RAMP_END + after_ramp
    return after_ramp, at, float(np.interp(at, time, current))


def noise_density(path):
    """Frequency and output noise density (V/rtHz) from the noise bench's table."""
    table = spice.read_table(path, 2)
    freq, density = table[:, 0], table[:, 1]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: frequencies must be positive and rise strictly")
    if np.any(density < 0):
        raise PlotError(f"{path}: negative noise density")
    return freq, density


# PLOTS

def _figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def _save(figure, out):
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def response(run, out):
    curves = []
    for corner in CORNERS:
        folder = run_folder(run, "trim", corner)
        code = trimmed_code(figures(folder / "command.log"), folder / "command.log")
        for (name, label, style), table in zip(RANGES, (f"lo_c{code}.txt", f"hi_c{code}.txt")):
            freq, gain = read_gain(folder / table)
            curves.append((freq, gain, f"{corner}, code {code}, {label}", COLOURS[corner], style))
    figure, axis = _figure()
    for freq, gain, label, colour, style in curves:
        axis.semilogx(freq, 20 * np.log10(np.maximum(np.abs(gain), 1e-12)), style, color=colour,
                      label=label, linewidth=1.2)
    axis.set_xlim(1e4, 3e8)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|I_out / I_in| (dB)")
    axis.set_title("Trimmed response at 27 C, cccii and trim_mirror extracted", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    _save(figure, out)


def thd(run, out):
    curves = []
    for corner in CORNERS:
        folder = run_folder(run, "thd_amplitude", corner)
        found = figures(folder / "command.log")
        code = trimmed_code(found, folder / "command.log")
        for (name, label, style) in RANGES:
            amplitudes, values = thd_sweep(found, folder / "command.log")[name]
            curves.append((amplitudes, values, f"{corner}, code {code}, {label}", COLOURS[corner], style))
    figure, axis = _figure()
    for amplitudes, values, label, colour, style in curves:
        axis.plot(amplitudes, values, style, marker="o", markersize=3, color=colour, label=label, linewidth=1.2)
    axis.axhline(1.0, color="black", linewidth=0.8, linestyle=":")
    axis.axvline(50, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input peak amplitude (uA), 100 kHz")
    axis.set_ylabel("THD of I_out (%)")
    axis.set_title("THD at the production-trimmed code (1% limit at 50 uA dotted)", fontsize=10)
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    _save(figure, out)


def noise(run, out):
    folder = run_folder(run, "noise", "tt")
    freq, density = noise_density(folder / "noise_density.txt")
    band_rms = measure.integrated_rms(freq, density, *NOISE_BAND)
    figure, axis = _figure()
    axis.loglog(freq, density * 1e9, color=COLOURS["tt"], linewidth=1.2, label="v(OUT, VCM), tt, code 32, RANGE 1")
    axis.axvspan(*NOISE_BAND, color="grey", alpha=0.12,
                 label=f"58 dB SNR band, 1 kHz to 20 MHz: {band_rms * 1e6:.1f} uV rms")
    for edge in NOISE_BAND:
        axis.axvline(edge, color="black", linewidth=0.8, linestyle=":")
    axis.set_xlim(freq[0] / 1.5, freq[-1] * 1.5)
    low, high = density.min() * 1e9 / 1.5, density.max() * 1e9 * 1.5
    axis.set_ylim(low, high)
    axis.set_yticks([t for t in (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000) if low <= t <= high])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density, .noise, tt, 1.8 V, 27 C", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    _save(figure, out)


def startup(run, out):
    curves = []
    for corner in CORNERS:
        folder = run_folder(run, "startup", corner)
        time, source, sink = startup_currents(folder / "startup.txt")
        for name, current, style in (("source", source, "-"), ("sink", sink, "--")):
            curves.append((time, current, corner, name, style, settle_point(time, current)))
    figure, axis = _figure()
    for time, current, corner, name, style, (after_ramp, at, level) in curves:
        axis.plot(time * 1e6, current * 1e6, style, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner} {name}, 1% at {after_ramp * 1e6:.2f} us after the ramp")
        axis.plot(at * 1e6, level * 1e6, "o", color=COLOURS[corner], markersize=4)
    axis.axvspan(0, RAMP_END * 1e6, color="grey", alpha=0.12)
    # the record runs on flat well past the last settling point
    latest = max(c[5][1] for c in curves)
    axis.set_xlim(0, min(max(c[0][-1] for c in curves), max(2 * RAMP_END, latest + RAMP_END)) * 1e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("time from the start of the 10 us VDD ramp (us)")
    axis.set_ylabel("cc_in's I0 (uA)")
    axis.set_title("Start-up at code 32, 1% settling marked", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6.5, loc="lower right")
    _save(figure, out)


PLOTS = {"response": response, "thd": thd, "noise": noise, "startup": startup}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except (PlotError, spice.SpiceError, measure.MeasureError) as error:
        print(f"plots {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

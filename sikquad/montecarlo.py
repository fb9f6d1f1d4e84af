"""Fixed-seed Monte Carlo of the untrimmed f0 on the model, at tt, both ranges.

python3 -m sikquad.montecarlo MODEL_RUN CONVEYOR_RUN LPF_RUN PNG [--draws 1000] [--seed 1]

MODEL_RUN     `signoff sim ... model --corner tt --samples 0` run folder (its model_parameters.json)
CONVEYOR_RUN  `signoff sim ... conveyor --corner tt --samples N`: Rx of two conveyors per sample
LPF_RUN       `signoff sim ... lpf --corner tt --samples 10`: the transistors' untrimmed f0

Each draw takes the three conveyors' Rx as Rx (1 + e_common + e_own,k), k = cc_in, cc_a, cc_b:
e_common (bias and reference, shared) and e_own (the conveyor and its trim-mirror output) are
split from the conveyor bench's samples, which give Rx of two conveyors of one part:
    sigma_own^2 = var(r1 - r2) / 2,   sigma_common^2 = (var(r1) + var(r2)) / 2 - sigma_own^2
with r1, r2 each conveyor's Rx over its mean. Each bank's capacitors take the MIM mismatch of the
kit: its documentation (SKY130 PDK documentation, Device Details, MiM Capacitor, the table of
electrical specs) gives the area capacitance, 2 fF/um^2, and no matching figure, so the local
mismatch term of the kit's SPICE model of sky130_fd_pr__cap_mim_m3_1 is taken,
sigma(dC/C) = 2.8 % / sqrt(area in um^2) for one capacitor, drawn apart for the fixed part (both
ranges) and the switched part (low range only).
The production trim is then run on each draw's model.
Prints the figures and writes a histogram PNG.
"""

import argparse
import dataclasses
import json
import math
import pathlib
import re
import sys

import numpy as np

from . import measure, model, spice, trim
from .design import F0_HIGH, F0_LOW

MIM_MATCHING = 0.028       # sigma(dC/C) times sqrt(area in um^2), the kit's SPICE model
MIM_DENSITY = 2.0e-15      # F/um^2, the kit's area capacitance
TRIM_WINDOW = 3.0          # %, rows f0_trim_lo and f0_trim_hi


class MonteCarloError(RuntimeError):
    """A missing or unreadable input run."""


def _figures(path, names):
    """The named figures a bench printed as 'name = number' in one log."""
    if not path.is_file():
        raise MonteCarloError(f"{path} was not written")
    text = path.read_text()
    found = {}
    for name in names:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise MonteCarloError(f"{path}: no figure {name}")
        found[name] = float(match.group(1))
    return found


def sample_logs(run, bench, log):
    """The post logs of each tt mismatch sample of a bench in a signoff sim run folder."""
    folder = pathlib.Path(run) / "spec" / bench
    logs = sorted(folder.glob(f"tt_sample_*/{log}"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 3:
        raise MonteCarloError(f"{folder}: {len(logs)} tt samples of {bench}, need at least 3")
    return logs


def rx_sigmas(rx1, rx2):
    """(common, own) relative sigmas of Rx from two conveyors' Rx over the same samples."""
    rx1, rx2 = np.asarray(rx1, dtype=float), np.asarray(rx2, dtype=float)
    if rx1.shape != rx2.shape or rx1.size < 3 or np.any(rx1 <= 0) or np.any(rx2 <= 0):
        raise MonteCarloError("need at least 3 positive Rx pairs")
    r1, r2 = rx1 / rx1.mean(), rx2 / rx2.mean()
    own2 = np.var(r1 - r2, ddof=1) / 2
    total2 = (np.var(r1, ddof=1) + np.var(r2, ddof=1)) / 2
    return math.sqrt(max(total2 - own2, 0.0)), math.sqrt(own2)


def mim_sigma(capacitance):
    """Relative sigma of one MIM capacitor of this value."""
    if capacitance <= 0:
        return 0.0
    return MIM_MATCHING / math.sqrt(capacitance / MIM_DENSITY)


@dataclasses.dataclass
class Spread:
    rx_common: float
    rx_own: float
    mim: bool = True


def draw(filt, spread, rng):
    """One part: the nominal filter with drawn Rx and bank capacitances."""
    common = rng.normal(0.0, spread.rx_common)
    scale = tuple(1 + common + rng.normal(0.0, spread.rx_own) for _ in range(3))
    banks = []
    for caps in (filt.c1, filt.c2):
        fixed, switched = caps[1], caps[0] - caps[1]
        e_fixed = rng.normal(0.0, mim_sigma(fixed)) if spread.mim else 0.0
        e_switched = rng.normal(0.0, mim_sigma(switched)) if spread.mim else 0.0
        high = fixed * (1 + e_fixed)
        banks.append((high + switched * (1 + e_switched), high))
    return dataclasses.replace(filt, c1=banks[0], c2=banks[1], rx_scale=scale)


def run(filt, spread, draws, seed):
    """Untrimmed f0 error (%) in both ranges, the trimmed errors and the codes, for each draw."""
    rng = np.random.default_rng(seed)
    result = {"untrimmed_lo": [], "untrimmed_hi": [], "trimmed_lo": [], "trimmed_hi": [], "code": []}
    for _ in range(draws):
        part = draw(filt, spread, rng)
        result["untrimmed_lo"].append(trim.error_pct(model.f0_q(part, model.REFERENCE_CODE, False)[0], F0_LOW))
        result["untrimmed_hi"].append(trim.error_pct(model.f0_q(part, model.REFERENCE_CODE, True)[0], F0_HIGH))
        try:
            trimmed = model.trimmed_code(part)
        except trim.TrimError:
            for key in ("trimmed_lo", "trimmed_hi", "code"):
                result[key].append(math.nan)
            continue
        result["trimmed_lo"].append(trim.error_pct(trimmed.f0, F0_LOW))
        result["trimmed_hi"].append(trim.error_pct(model.f0_q(part, trimmed.code, True)[0], F0_HIGH))
        result["code"].append(trimmed.code)
    return {key: np.array(values, dtype=float) for key, values in result.items()}


def summary(values):
    values = np.asarray(values, dtype=float)
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
            "min": float(np.min(values)), "max": float(np.max(values))}


def trimmable_share(result, ranges=("lo", "hi")):
    """Share of draws that the trim brings within the window in the ranges (a failed trim counts out)."""
    inside = np.ones(result["code"].size, dtype=bool)
    for name in ranges:
        values = result[f"trimmed_{name}"]
        inside &= np.where(np.isnan(values), False, np.abs(np.nan_to_num(values, nan=np.inf)) <= TRIM_WINDOW)
    return float(np.mean(inside))


def plot(result, samples, path, draws, seed):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for axis, name, title in ((axes[0], "lo", "RANGE = 0, 2 MHz"), (axes[1], "hi", "RANGE = 1, 8 MHz")):
        axis.hist(result[f"untrimmed_{name}"], bins=30, color="0.6", label=f"model, {draws} draws")
        for k, value in enumerate(samples[name]):
            axis.axvline(value, color="C3", lw=0.8, label="transistors, 10 samples" if k == 0 else None)
        axis.set_xlabel("untrimmed f0 at code 32, from target (%)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("draws")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Mismatch at tt, seed {seed}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sikquad.montecarlo")
    parser.add_argument("model_run")
    parser.add_argument("conveyor_run")
    parser.add_argument("lpf_run")
    parser.add_argument("png")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if arguments.draws < 2:
        parser.error("--draws must be 2 or more")
    try:
        parameter_files = sorted((pathlib.Path(arguments.model_run) / "spec" / "model").glob("tt*/model_parameters.json"))
        if len(parameter_files) != 1:
            raise MonteCarloError(f"{arguments.model_run}: {len(parameter_files)} tt model runs, need one")
        filt = model.from_parameters(json.loads(parameter_files[0].read_text()))
        pairs = [_figures(log, ("rx_ohm", "rx2_ohm"))
                 for log in sample_logs(arguments.conveyor_run, "conveyor", "post.log")]
        common, own = rx_sigmas([p["rx_ohm"] for p in pairs], [p["rx2_ohm"] for p in pairs])
        lpf = [_figures(log, ("f0_mid_mhz", "f0_hi_mhz")) for log in sample_logs(arguments.lpf_run, "lpf", "post.log")]
        samples = {"lo": [trim.error_pct(p["f0_mid_mhz"] * 1e6, F0_LOW) for p in lpf],
                   "hi": [trim.error_pct(p["f0_hi_mhz"] * 1e6, F0_HIGH) for p in lpf]}
        result = run(filt, Spread(rx_common=common, rx_own=own), arguments.draws, arguments.seed)
    except (MonteCarloError, measure.MeasureError, spice.SpiceError, OSError, ValueError, KeyError) as error:
        print(f"montecarlo failed: {error}", file=sys.stderr)
        return 1
    print(f"draws = {arguments.draws}")
    print(f"seed = {arguments.seed}")
    print(f"conveyor_samples = {len(pairs)}")
    print(f"rx_sigma_common_pct = {100 * common:.3f}")
    print(f"rx_sigma_own_pct = {100 * own:.3f}")
    print(f"mim_sigma_c1_lo_pct = {100 * mim_sigma(filt.c1[0]):.4f}")
    print(f"mim_sigma_c2_hi_pct = {100 * mim_sigma(filt.c2[1]):.4f}")
    for name in ("lo", "hi"):
        for key, value in summary(result[f"untrimmed_{name}"]).items():
            print(f"untrimmed_{name}_{key}_pct = {value:.3f}")
        for key, value in summary(samples[name]).items():
            print(f"transistor_samples_{name}_{key}_pct = {value:.3f}")
    codes = result["code"][~np.isnan(result["code"])]
    print(f"trim_failed = {int(np.count_nonzero(np.isnan(result['code'])))}")
    if codes.size:
        print(f"code_min = {int(codes.min())}")
        print(f"code_max = {int(codes.max())}")
        for name in ("lo", "hi"):
            values = result[f"trimmed_{name}"][~np.isnan(result[f"trimmed_{name}"])]
            print(f"trimmed_{name}_worst_pct = {float(values[np.argmax(np.abs(values))]):.3f}")
    print(f"trimmed_lo_within_3pct = {trimmable_share(result, ('lo',)):.4f}")
    print(f"trimmed_both_within_3pct = {trimmable_share(result):.4f}")
    plot(result, samples, arguments.png, arguments.draws, arguments.seed)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures from what a bench deck wrote in its run folder:  python3 -m sikquad.post BENCH"""

import math
import os
import re
import pathlib
import sys

import numpy as np

from . import measure, spice
from .design import F0_LOW, NOISE_BAND, SIGNAL_PEAK


STOPBAND_END = 300e6  # Hz


def lpf(folder):
    freq, (current, voltage) = spice.complex_columns(spice.read_table(folder / "lpf_ac.txt", 8), 2)
    freq_hi, (current_hi, voltage_hi) = spice.complex_columns(
        spice.read_table(folder / "lpf_ac_hi.txt", 8), 2)
    f0, q, real_pole, dc = measure.pole_pair(freq, current)
    f0_hi = measure.pole_pair(freq_hi, current_hi)[0]
    floor_lo = least_attenuation(freq, voltage, 10 * f0, STOPBAND_END)
    floor_hi = least_attenuation(freq_hi, voltage_hi, 10 * f0_hi, STOPBAND_END)
    print(f"f0_mid_mhz = {f0 / 1e6:.5f}")
    print(f"f0_mid_err_pct = {100 * (f0 / F0_LOW - 1):.4f}")
    print(f"q_mid = {q:.4f}")
    print(f"dc_gain = {dc.real:.5f}")
    print(f"f3db_mhz = {measure.f_3db(freq, current) / 1e6:.5f}")
    print(f"stop_db = {measure.attenuation_db(freq, current, 10 * f0):.3f}")
    print(f"pole_mhz = {measure.single_pole_hz(freq, voltage / current) / 1e6:.4f}")

    # STOPBAND OF v(OUT, VCM), 10 f0 .. 300 MHz, EACH RANGE
    print(f"f0_hi_mhz = {f0_hi / 1e6:.5f}")
    for name, (least, where) in (("lo", floor_lo), ("hi", floor_hi)):
        print(f"stop_min_db_{name} = {least:.3f}")
        print(f"stop_min_mhz_{name} = {where / 1e6:.3f}")
    print(f"stop_min_db = {min(floor_lo[0], floor_hi[0]):.3f}")


def least_attenuation(freq, h, start, stop):
    """Least attenuation of h against its value at the lowest frequency, over start .. stop.

    Returns (dB, frequency in Hz). Both ends must lie inside the sweep; the start point is
    interpolated on a log axis, so a floor just above it is not missed.
    """
    freq, h = np.asarray(freq, dtype=float), np.asarray(h)
    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 2:
        raise measure.MeasureError("columns differ in length or hold fewer than 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise measure.MeasureError("response holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("frequencies must be positive and rise strictly")
    if not freq[0] < start < stop:
        raise measure.MeasureError(f"stopband {start:.4g} .. {stop:.4g} Hz is empty or starts at DC")
    if stop > freq[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the sweep ends at {freq[-1]:.4g} Hz, before {stop:.4g} Hz")
    db = 20 * np.log10(np.maximum(np.abs(h), 1e-300))
    inside = (freq > start) & (freq <= stop * (1 + 1e-9))
    band_freq = np.concatenate([[start], freq[inside]])
    band_db = np.concatenate([[np.interp(math.log(start), np.log(freq), db)], db[inside]])
    worst = int(np.argmax(band_db))
    return float(db[0] - band_db[worst]), float(band_freq[worst])


def noise_figures(folder):
    """Integrated output noise, the signal at 100 kHz and the SNR of a noise run's tables."""
    density = spice.read_table(folder / "noise_density.txt", 2)
    freq, (gain,) = spice.complex_columns(spice.read_table(folder / "noise_gain.txt", 4), 1)
    noise_rms = measure.integrated_rms(density[:, 0], density[:, 1], *NOISE_BAND)
    transimpedance = abs(_at(freq, gain, 100e3))
    signal_rms = SIGNAL_PEAK / math.sqrt(2) * transimpedance
    return {"noise_rms": noise_rms, "transimpedance": transimpedance, "signal_rms": signal_rms,
            "snr_db": measure.snr_db(signal_rms, noise_rms)}


def noise(folder):
    figures = noise_figures(folder)
    print(f"noise_uv_rms = {figures['noise_rms'] * 1e6:.4f}")
    print(f"noise_na_rms_at_input_gain = {figures['noise_rms'] / figures['transimpedance'] * 1e9:.4f}")
    print(f"signal_mv_rms = {figures['signal_rms'] * 1e3:.4f}")
    print(f"snr_db = {figures['snr_db']:.3f}")
    for block, share in noise_shares(folder / "noise_shares.txt").items():
        print(f"noise_uv_share_{block} = {share * 1e6:.4f}")


SHARE = re.compile(r"^onoise_total(?:\.m|_r)\.xdut\.(?:xcore\.)?(\w+)\.\S+?"
                   r"(?:\.msky130_fd_pr__[np]fet_01v8_lvt|\.rbody) = ([-+0-9.eE]+)$")


def noise_shares(path):
    """Integrated output noise of each block of the top level, root-sum-square of its devices."""
    if not path.is_file():
        raise spice.SpiceError(f"{path} was not written")
    power = {}
    for line in path.read_text().splitlines():
        match = SHARE.match(line.strip())
        if match:
            power[match.group(1)] = power.get(match.group(1), 0.0) + float(match.group(2)) ** 2
    if not power:
        raise spice.SpiceError(f"{path} holds no device noise")
    return {block: math.sqrt(value) for block, value in sorted(power.items())}


def startup(folder, ramp_end=10e-6, started=1e-6):
    # I0 is at least 5 uA at any code and corner once the bias runs: below 1 uA it never started
    table = spice.read_table(folder / "startup.txt", 6)
    for column, name in ((1, "source"), (3, "sink")):
        settle = measure.settle_time(table[:, 0], table[:, column], ramp_end, tolerance=0.01,
                                     floor=started)
        print(f"i0_{name}_final_ua = {abs(table[-1, column]) * 1e6:.4f}")
        print(f"settle_us = {settle * 1e6:.4f}")
    # the supply current, from the end of the ramp on (design review R16)
    time, idd = table[:, 0], -table[:, 5]
    after = time >= ramp_end
    print(f"idd_final_ma = {idd[-1] * 1e3:.4f}")
    print(f"idd_peak_ma = {np.max(idd[after]) * 1e3:.4f}")
    print(f"idd_settle_us = {measure.settle_time(time, idd, ramp_end, tolerance=0.01) * 1e6:.4f}")


PSRR_SPOTS = ((100e3, "100k"), (1e6, "1m"), (10e6, "10m"))  # Hz, figure name
PSRR_BAND = (1e3, 300e6)  # Hz


def supply_gain(freq, out, supply):
    """v(OUT, VCM) / v(VDD) in dB at the spot frequencies, and its largest value over PSRR_BAND.

    Returns ({name: dB}, (worst dB, its frequency in Hz)). The gain is negative where the ripple is
    rejected; the worst is the largest gain, the least rejection.
    """
    freq, out, supply = np.asarray(freq, dtype=float), np.asarray(out), np.asarray(supply)
    if freq.ndim != 1 or freq.shape != out.shape or freq.shape != supply.shape or freq.size < 2:
        raise measure.MeasureError("columns differ in length or hold fewer than 2 points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("frequencies must be positive and rise strictly")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(supply))):
        raise measure.MeasureError("response holds a non-finite value")
    low, high = PSRR_BAND
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise measure.MeasureError(f"the sweep {freq[0]:.4g} .. {freq[-1]:.4g} Hz does not cover "
                                   f"{low:.4g} .. {high:.4g} Hz")
    if np.any(np.abs(supply) == 0):
        raise measure.MeasureError("the supply's ripple is zero at some frequency")
    gain = out / supply
    spots = {name: 20 * math.log10(abs(_at(freq, gain, f))) for f, name in PSRR_SPOTS}
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    db = 20 * np.log10(np.maximum(np.abs(gain[inside]), 1e-300))
    worst = int(np.argmax(db))
    return spots, (float(db[worst]), float(freq[inside][worst]))


def psrr(folder):
    # v(OUT, VCM) and v(VDD) of each range, gains in dB (negative: the ripple is rejected)
    for name, file in (("lo", "psrr_ac.txt"), ("hi", "psrr_ac_hi.txt")):
        freq, (out, supply) = spice.complex_columns(spice.read_table(folder / file, 8), 2)
        spots, (worst_db, worst_hz) = supply_gain(freq, out, supply)
        for spot, value in spots.items():
            print(f"psrr_{spot}_db_{name} = {value:.3f}")
        print(f"psrr_worst_db_{name} = {worst_db:.3f}")
        print(f"psrr_worst_mhz_{name} = {worst_hz / 1e6:.4f}")


ZVCM_FREQUENCY = 20e6  # Hz


def stability(folder):
    freq, loops = spice.complex_columns(spice.read_table(folder / "stability.txt", 8), 2)
    # zvcm.txt is v(VCM) for 1 A into VCM, so it reads the impedance in Ohm
    zfreq, impedances = spice.complex_columns(spice.read_table(folder / "zvcm.txt", 8), 2)
    for name, loop, impedance in zip(("lo", "hi"), loops, impedances):
        margin, crossover = measure.phase_margin(freq, loop)
        print(f"crossover_mhz_{name} = {crossover / 1e6:.4f}")
        print(f"pm_deg = {margin:.3f}")
        print(f"zvcm_ohm = {abs(_at(zfreq, impedance, ZVCM_FREQUENCY)):.3f}")


def _at(freq, values, frequency):
    """Complex values at one frequency, interpolated on a log axis."""
    if not freq[0] <= frequency <= freq[-1]:
        raise measure.MeasureError(f"{frequency:.4g} Hz lies outside the sweep")
    axis = np.log(freq)
    return np.interp(math.log(frequency), axis, values.real) + 1j * np.interp(math.log(frequency), axis, values.imag)


def conveyor_ports(folder):
    """Port parameters of one conveyor against frequency, from the three runs of its bench.

    Currents are taken into the terminals: i(vx) enters X and i(vz) leaves Z. Returns freq and a
    dict of complex arrays: zx, alpha, beta, yy, yz.
    """
    freq, (v_x, i_x, i_z_out) = spice.complex_columns(spice.read_table(folder / "conveyor_x.txt", 12), 3)
    zx = v_x / i_x
    alpha = -i_z_out / i_x
    freq_y, (v_x, i_y, v_y, i_x) = spice.complex_columns(spice.read_table(folder / "conveyor_y.txt", 16), 4)
    freq_z, (i_z_out, v_z) = spice.complex_columns(spice.read_table(folder / "conveyor_z.txt", 8), 2)
    if not (np.array_equal(freq, freq_y) and np.array_equal(freq, freq_z)):
        raise spice.SpiceError("the conveyor's three sweeps have different frequencies")
    # v_x = beta v_y + Zx i_x: the source impedance on X draws i_x
    beta = (v_x - zx * i_x) / v_y
    return freq, {"zx": zx, "alpha": alpha, "beta": beta, "yy": i_y / v_y, "yz": -i_z_out / v_z}


def conveyor(folder, at=100e3, cap_at=10e6):
    freq, ports = conveyor_ports(folder)
    print(f"rx_ohm = {_at(freq, ports['zx'], at).real:.2f}")
    freq_2, (v_x2, i_x2) = spice.complex_columns(spice.read_table(folder / "conveyor_x2.txt", 8), 2)
    print(f"rx2_ohm = {_at(freq_2, v_x2 / i_x2, at).real:.2f}")
    print(f"alpha = {_at(freq, ports['alpha'], at).real:.5f}")
    print(f"beta = {_at(freq, ports['beta'], at).real:.5f}")
    for port in ("y", "z"):
        admittance = ports["y" + port]
        print(f"r{port} = {1 / _at(freq, admittance, at).real:.4g}")
        print(f"c{port} = {_at(freq, admittance, cap_at).imag / (2 * math.pi * cap_at):.4g}")


MARGIN_DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm7", "xm8", "xm9", "xm10", "xm15", "xm17", "xm18",
                  "xm19", "xm20", "xm30", "xm31")
SHUNT_PAIRS = ("xm5", "xm9", "xm15", "xm19")
MARGIN_POINTS = ("n50", "rest", "p50")


def device_margins(path, devices=MARGIN_DEVICES):
    """V_DS - V_DSAT in volts of each device at X currents of -50, 0 and +50 uA.

    The table holds v(X), V_SD of the I0 source, V_DS of the I0 sink, then V_DS and V_DSAT of each
    device, every vector as an (x, y) column pair. Signs are dropped, so pfets read like nfets.
    """
    table = spice.read_table(path, 2 * (3 + 2 * len(devices)))
    if table.shape[0] != len(MARGIN_POINTS):
        raise spice.SpiceError(f"{path}: {table.shape[0]} sweep points, expected {len(MARGIN_POINTS)}")
    values = table[:, 1::2]
    sources = values[:, 1:3]
    margins = {}
    for k, device in enumerate(devices):
        vds, vdsat = values[:, 3 + 2 * k], values[:, 4 + 2 * k]
        margins[device] = np.abs(vds) - np.abs(vdsat)
    return margins, sources


def margins(folder):
    least = math.inf
    for code in (32, 63):
        found, sources = device_margins(folder / f"margins_c{code}.txt")
        for device, values in found.items():
            for point, value in zip(MARGIN_POINTS, values):
                print(f"margin_mv_c{code}_{device}_{point} = {value * 1e3:.1f}")
        print(f"vds_src_min_mv_c{code} = {sources.min() * 1e3:.1f}")
        least = min(least, min(found[device].min() for device in SHUNT_PAIRS))
    print(f"shunt_margin_mv = {least * 1e3:.1f}")


BENCHES = {"conveyor": conveyor, "margins": margins, "lpf": lpf, "noise": noise, "startup": startup, "stability": stability,
           "psrr": psrr}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m sikquad.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except (measure.MeasureError, spice.SpiceError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

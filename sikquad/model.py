"""Behavioural model of the filter: three CCCII+ conveyors, two capacitor banks and the fixture.

Each conveyor is the non-ideal CCCII+ of 'High-performance Second-Generation Controlled Current
Conveyor CCCII and High Frequency Applications', section I, eq. (2), with every term a scalar
taken from the single-conveyor bench at the corner (currents into the terminals, voltages
against VCM, s = j 2 pi f):

    i_y = (1/Ry + s Cy) v_y
    v_x = beta(s) v_y + Zx(s) i_x
    i_z = alpha(s) i_x + (Gz + s Cz) v_z

    alpha(s) = alpha0 / (1 + s / wa) D_alpha(s),  beta(s) = beta0 / (1 + s / wb) D_beta(s)
    Zx(s) = (Rx + s Lx) D_zx(s),   D(s) = (r + s / wd) / (1 + s / wd)
    1/Ry = 1/Ry_dc + (1/Ry_hf - 1/Ry_dc) (s / wd) / (1 + s / wd)

cc_b's I0 lines reach it through an RC (i0_filter), so cc_b's terms come from the same bench with
that filter in its I0 lines; cc_in and cc_a take the plain bench's.

D is the doublet of the top mirror's level shift (a resistor bypassed by a MIM, near 1.5 MHz):
each term moves from r times its value above wd to its value above wd. The terms are taken at the
two trim codes, 16 and 48, and each follows I0 = I_u (N0 + code) between and beyond them as a power
law, Rx ~ I0^-m among them. At each code the terms are fitted for each range, matched at 100 kHz
and at the range's f0 there, so the model holds four sets a corner; wd is common to all four.

Noise of one conveyor is referred to its X port: a voltage e_n in series with X and a current i_n
across it, each white with a 1/f corner, S(f) = S_w (1 + f_c / f). With X open its Z gives
alpha i_n; with X shorted to VCM, alpha e_n / Zx.

The biquad (nodes IN, A, B, OUT; bank C1 on A, C2 on B, each to VCM):
    cc_in: Y at VCM, X at IN, Z into A     the input: k = Zs / (Zs + Zx)
    cc_a:  Y at B,   X at A,  Z into B     the floating resistor
    cc_b:  Y at VCM, X at B,  Z into OUT   the output copy
    ideal: I_out / I_in = -k / (s^2 C1 C2 Rx^2 + s C2 Rx + 1),
           f0 = 1 / (2 pi Rx sqrt(C1 C2)),  Q = sqrt(C1 / C2)

f0 and Q come from the benches' measurement on the modelled response (the dominant pole pair of a
rational fit of the whole sweep), the corner from its -3 dB point, the trim code from the production
procedure (sikquad.trim, both ranges weighed) on the modelled f0, the SNR from the modelled output
noise of v(OUT, VCM) over the noise band.

Run by signoff as the command benches `model` (f0, Q and the -3 dB frequency at code 32 in both
ranges, and the SNR, at the corner):  python3 -m sikquad.model
and `model_trim` (the trim code and Q at the trimmed code, at 27 C):  python3 -m sikquad.model --trim
"""

import dataclasses
import json
import math
import sys

import numpy as np

from . import filterbench, measure, post, spice, trim
from .design import F0_HIGH, F0_LOW, N0, NOISE_BAND, SIGNAL_PEAK, TRIM_CODES

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
REFERENCE_CODE = 32
LOW_FREQUENCY = 100e3         # Hz: resistances and DC gains
SIGNAL_FREQUENCY = 100e3      # Hz: the noise bench's signal
NOISE_CODE, NOISE_HIGH_RANGE = 32, True   # the noise bench's state


def sweep(start=1e4, stop=3e8, per_decade=40):
    """The whole-filter benches' AC sweep."""
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


@dataclasses.dataclass
class Conveyor:
    rx: float          # Ohm, X resistance at the conveyor's code, above the doublet
    lx: float          # H, X excess phase as a series inductance
    alpha0: float      # above the doublet
    fa: float          # Hz, pole of alpha
    beta0: float       # above the doublet
    fb: float          # Hz, pole of beta
    ry: float          # Ohm, above the doublet
    cy: float          # F
    gz: float          # S, Z output conductance at f0; a cascode's phase can make it
                       # slightly negative well above the band, so it keeps its sign
    cz: float          # F
    fd: float = 1e30   # Hz, pole of the doublet of the top mirror's level shift
    r_zx: float = 1.0  # DC share of each term against its value above the doublet
    r_alpha: float = 1.0
    r_beta: float = 1.0
    ry_dc: float = 0.0 # Ohm, Y resistance below the doublet (0: no doublet on Y)
    en_white: float = 0.0   # V^2/Hz, series noise at X
    en_corner: float = 0.0  # Hz
    in_white: float = 0.0   # A^2/Hz, shunt noise at X
    in_corner: float = 0.0  # Hz

    def doublet(self, s, share):
        """(r + s / wd) / (1 + s / wd): r at DC, 1 well above fd."""
        x = s / (2 * math.pi * self.fd)
        return (share + x) / (1 + x)

    def zx(self, s):
        return (self.rx + s * self.lx) * self.doublet(s, self.r_zx)

    def alpha(self, s):
        return self.alpha0 / (1 + s / (2 * math.pi * self.fa)) * self.doublet(s, self.r_alpha)

    def beta(self, s):
        return self.beta0 / (1 + s / (2 * math.pi * self.fb)) * self.doublet(s, self.r_beta)

    def yy(self, s):
        if self.ry_dc <= 0:
            return 1 / self.ry + s * self.cy
        x = s / (2 * math.pi * self.fd)
        return 1 / self.ry_dc + (1 / self.ry - 1 / self.ry_dc) * x / (1 + x) + s * self.cy

    def yz(self, s):
        return self.gz + s * self.cz

    def en2(self, f):
        return self.en_white * (1 + self.en_corner / f)

    def in2(self, f):
        return self.in_white * (1 + self.in_corner / f)


@dataclasses.dataclass
class Fixture:
    rs: float          # Ohm, Norton source resistance
    cs: float          # F
    rl: float          # Ohm, rload
    cl: float          # F, ADC capacitor
    temp: float = 27.0 # C, for the thermal noise of rs and rl


LINEAR_TERMS = ("lx", "r_zx", "r_alpha", "r_beta", "en_white", "en_corner", "in_white", "in_corner")


def at_code(low, high, code, codes=TRIM_CODES):
    """The conveyor at a code from its terms at the two trim codes: each term follows I0 as a power
    law (Rx ~ I0^-m among them), the inductance and the doublet shares linearly in log I0."""
    t = math.log((N0 + code) / (N0 + codes[0])) / math.log((N0 + codes[1]) / (N0 + codes[0]))
    terms = {}
    for field in dataclasses.fields(Conveyor):
        a, b = getattr(low, field.name), getattr(high, field.name)
        if field.name in LINEAR_TERMS or a <= 0 or b <= 0:
            terms[field.name] = a + (b - a) * t
        else:
            terms[field.name] = a * (b / a) ** t
    return Conveyor(**terms)


@dataclasses.dataclass
class Filter:
    conveyor: tuple    # ((low range, high range) at code 16, (low, high) at code 48)
    c1: tuple          # F, bank 1 in (low, high) range
    c2: tuple          # F, bank 2 in (low, high) range
    fixture: Fixture
    rx_scale: tuple = (1.0, 1.0, 1.0)   # Rx of cc_in, cc_a, cc_b against the characterised one
    conveyor_b: tuple = None            # cc_b's terms, with its I0 line filter; None: as the others

    def conveyors(self, high_range, code):
        """cc_in, cc_a and cc_b in the range at the code, each with its own Rx."""
        plain = at_code(self.conveyor[0][high_range], self.conveyor[1][high_range], code)
        filtered = plain if self.conveyor_b is None else at_code(self.conveyor_b[0][high_range],
                                                                 self.conveyor_b[1][high_range], code)
        return {name: dataclasses.replace(base, rx=base.rx * scale)
                for name, base, scale in zip(WIRING, (plain, plain, filtered), self.rx_scale)}

    def rx_exponent(self):
        """m of Rx ~ I0^-m, low range terms."""
        return rx_exponent(self.conveyor[0][0].rx, self.conveyor[1][0].rx)


NODES = ("IN", "A", "B", "OUT")
# conveyor: (Y node or None for VCM, X node, Z node)
WIRING = {"cc_in": (None, 0, 1), "cc_a": (2, 1, 2), "cc_b": (None, 2, 3)}


def _matrix(filt, s, code, high_range):
    """Nodal admittance matrices of the biquad, one for each s (KCL: current leaving each node)."""
    fx = filt.fixture
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    y = np.zeros((s.size, 4, 4), dtype=complex)
    y[:, 0, 0] += 1 / fx.rs + s * fx.cs
    y[:, 3, 3] += 1 / fx.rl + s * fx.cl
    y[:, 1, 1] += s * filt.c1[high_range]
    y[:, 2, 2] += s * filt.c2[high_range]
    conveyors = filt.conveyors(high_range, code)
    for name, (ny, nx, nz) in WIRING.items():
        cc = conveyors[name]
        g = 1 / cc.zx(s)
        alpha, beta = cc.alpha(s), cc.beta(s)
        # i_x = g (v_x - beta v_y) into X; alpha i_x into Z; the Y and Z port admittances
        y[:, nx, nx] += g
        y[:, nz, nx] += alpha * g
        if ny is not None:
            y[:, nx, ny] -= g * beta
            y[:, nz, ny] -= alpha * g * beta
            y[:, ny, ny] += cc.yy(s)
        y[:, nz, nz] += cc.yz(s)
    return y


def _load(filt, s):
    return 1 / filt.fixture.rl + s * filt.fixture.cl


def transimpedance(freq, filt, code, high_range):
    """v(OUT, VCM) / I_in at each frequency."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    injected = np.zeros((s.size, 4, 1), dtype=complex)
    injected[:, 0, 0] = 1
    return np.linalg.solve(_matrix(filt, s, code, high_range), injected)[:, 3, 0]


def response(freq, filt, code, high_range):
    """I_out / I_in at each frequency, I_out the current into the load."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return _load(filt, s) * transimpedance(freq, filt, code, high_range)


def output_noise(freq, filt, code, high_range):
    """Output noise density of v(OUT, VCM) in V^2/Hz: the source and load resistors and, for each
    conveyor, e_n and i_n at its X port, all uncorrelated."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    kt4 = 4 * BOLTZMANN * (filt.fixture.temp + KELVIN)
    out = np.linalg.inv(_matrix(filt, s, code, high_range))[:, 3, :]   # v_OUT for 1 A into each node
    density = kt4 / filt.fixture.rs * np.abs(out[:, 0]) ** 2 + kt4 / filt.fixture.rl * np.abs(out[:, 3]) ** 2
    conveyors = filt.conveyors(high_range, code)
    for name, (_, nx, nz) in WIRING.items():
        cc = conveyors[name]
        g = 1 / cc.zx(s)
        # e_n in series with X: i_x falls by g e_n, so X and Z see -g e_n and -alpha g e_n
        via_en = -g * out[:, nx] - cc.alpha(s) * g * out[:, nz]
        # i_n across X, drawn from the X node
        via_in = -out[:, nx]
        density = density + np.abs(via_en) ** 2 * cc.en2(freq) + np.abs(via_in) ** 2 * cc.in2(freq)
    return density


def reading(filt, code, high_range, freq=None):
    """f0 and Q of the modelled response's dominant pole pair and its -3 dB frequency, read as the
    benches read the transistors' (trim.Reading)."""
    freq = sweep() if freq is None else freq
    return trim.read_response(freq, response(freq, filt, code, high_range))


def f0_q(filt, code, high_range, freq=None):
    freq = sweep() if freq is None else freq
    f0, q, _, _ = measure.pole_pair(freq, response(freq, filt, code, high_range))
    return f0, q


def trimmed_code(filt):
    """The production trim on the modelled f0: codes 16 and 48, then the code or its neighbour,
    whichever has the smaller worse error of the two ranges."""
    return trim.production_trim(lambda code: f0_q(filt, code, False)[0],
                                measure_f0_high=lambda code: f0_q(filt, code, True)[0])


def snr_db(filt, code=NOISE_CODE, high_range=NOISE_HIGH_RANGE):
    """SNR of v(OUT, VCM) for the 50 uA peak signal at 100 kHz, noise over the noise band."""
    freq = sweep(NOISE_BAND[0], 25e6, 20)
    noise_rms = measure.integrated_rms(freq, np.sqrt(output_noise(freq, filt, code, high_range)), *NOISE_BAND)
    signal_rms = SIGNAL_PEAK / math.sqrt(2) * abs(transimpedance([SIGNAL_FREQUENCY], filt, code, high_range)[0])
    return measure.snr_db(signal_rms, noise_rms), noise_rms


# FITS OF THE PORT TERMS
# Node B's net conductance, g_b - alpha beta g_a + 1/Ry, is a small difference, so the terms must
# hold across the band that sets the dominant pair and the -3 dB point (f0 / 10 .. 2 f0), not at DC
# alone: each term is matched at the range's f0 and at 100 kHz, the doublet between the two at the
# one frequency that fits both ranges' bands best.

def fit_band(high_range):
    f0 = F0_HIGH if high_range else F0_LOW
    return f0 / 2, 2 * f0


def _points(freq, values, band):
    """The values over band: interpolated on a log axis at the band's centre when the band is one
    frequency, the points inside it otherwise."""
    freq, values = np.asarray(freq, dtype=float), np.asarray(values)
    if band[0] == band[1]:
        return np.array([band[0]]), np.array([post._at(freq, values, band[0])])
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 4:
        raise measure.MeasureError(f"fewer than 4 points in {band[0]:.3g} .. {band[1]:.3g} Hz")
    return freq[keep], values[keep]


def one_pole(freq, h, band):
    """h0 and pole (Hz) of h = h0 / (1 + s / wp): 1 / h = 1 / h0 + j w / (wp h0)."""
    f, h = _points(freq, h, band)
    inverse = 1 / h
    h0 = 1 / float(np.mean(inverse.real))
    tau = float(np.mean(inverse.imag / (2 * math.pi * f))) * h0
    if tau <= 0:
        raise measure.MeasureError(f"no lagging pole: 1 / h leads by {tau:.3g} s")
    return h0, 1 / (2 * math.pi * tau)


def port_rc(freq, admittance, band):
    """R and C of admittance = 1/R + s C."""
    f, y = _points(freq, admittance, band)
    conductance = float(np.mean(y.real))
    if conductance <= 0:
        raise measure.MeasureError(f"port conductance {conductance:.3g} S is not positive")
    return 1 / conductance, float(np.mean(y.imag / (2 * math.pi * f)))


def port_gc(freq, admittance, band):
    """G and C of admittance = G + s C, G of either sign."""
    f, y = _points(freq, admittance, band)
    return float(np.mean(y.real)), float(np.mean(y.imag / (2 * math.pi * f)))


def capacitance(freq, admittance, band):
    """C of admittance = s C, the mean of Im / w over band."""
    f, y = _points(freq, admittance, band)
    return float(np.mean(y.imag / (2 * math.pi * f)))


def rx_exponent(rx_low, rx_high, codes=TRIM_CODES):
    """m of Rx ~ I0^-m through Rx at two codes."""
    if not (math.isfinite(rx_low) and math.isfinite(rx_high)) or min(rx_low, rx_high) <= 0:
        raise measure.MeasureError(f"no usable Rx at codes {codes}: {rx_low}, {rx_high}")
    return math.log(rx_low / rx_high) / math.log((N0 + codes[1]) / (N0 + codes[0]))


def flicker_fit(freq, density2, band=NOISE_BAND):
    """S_w and f_c of S(f) = S_w (1 + f_c / f), least squares on f S(f) = S_w f + S_w f_c,
    each point weighted by 1 / (f S) so that every decade counts alike."""
    freq, density2 = np.asarray(freq, dtype=float), np.asarray(density2, dtype=float)
    if freq.shape != density2.shape or freq.ndim != 1:
        raise measure.MeasureError("noise columns differ in length")
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 4 or not np.all(np.isfinite(density2[keep])) or np.any(density2[keep] <= 0):
        raise measure.MeasureError("noise spectrum missing or not positive in the noise band")
    f, y = freq[keep], freq[keep] * density2[keep]
    weight = 1 / y
    matrix = np.column_stack([f, np.ones(f.size)]) * weight[:, None]
    (white, product), *_ = np.linalg.lstsq(matrix, y * weight, rcond=None)
    if white <= 0:
        raise measure.MeasureError(f"white noise level {white:.3g} is not positive")
    return float(white), float(max(product, 0.0) / white)


def _fit_range(freq, ports, f0, fd):
    """The terms of one range: each matches the bench at f0 and at LOW_FREQUENCY, with the doublet
    at fd between them."""
    s0, s_low = 2j * math.pi * f0, 2j * math.pi * LOW_FREQUENCY
    x0, x_low = s0 / (2 * math.pi * fd), s_low / (2 * math.pi * fd)

    def table(name, f):
        return post._at(freq, ports[name], f)

    def doublet_share(term, above_low):
        # term(LOW) = above(LOW) (r + x) / (1 + x)
        return float((term / above_low * (1 + x_low) - x_low).real)

    def pole_term(name):
        share = 1.0
        for _ in range(30):
            above = table(name, f0) * (1 + x0) / (share + x0)
            h0 = 1 / (1 / above).real
            tau = (1 / above).imag * h0 / (2 * math.pi * f0)
            share = doublet_share(table(name, LOW_FREQUENCY), h0 / (1 + s_low * tau))
        if tau <= 0:
            raise measure.MeasureError(f"{name} does not lag at {f0:.3g} Hz")
        return h0, 1 / (2 * math.pi * tau), share

    share = 1.0
    for _ in range(30):
        above = table("zx", f0) * (1 + x0) / (share + x0)
        rx, lx = above.real, above.imag / (2 * math.pi * f0)
        share = doublet_share(table("zx", LOW_FREQUENCY), rx + s_low * lx)
    alpha0, fa, r_alpha = pole_term("alpha")
    beta0, fb, r_beta = pole_term("beta")
    # Y: 1/Ry_dc + (1/Ry - 1/Ry_dc) x / (1 + x) + s Cy, matched at LOW_FREQUENCY and f0
    step_low, step = x_low / (1 + x_low), x0 / (1 + x0)
    y_low, y0 = table("yy", LOW_FREQUENCY), table("yy", f0)
    g_dc, g_hf = np.linalg.solve([[1 - step_low.real, step_low.real], [1 - step.real, step.real]],
                                 [y_low.real, y0.real])
    cy = (y0.imag - (g_hf - g_dc) * step.imag) / (2 * math.pi * f0)
    gz, cz = port_gc(freq, ports["yz"], (f0, f0))
    if min(rx, alpha0, beta0, g_dc, g_hf) <= 0:
        raise measure.MeasureError(f"a port term is not positive at {f0:.3g} Hz")
    return Conveyor(rx=rx, lx=lx, alpha0=alpha0, fa=fa, beta0=beta0, fb=fb, ry=1 / g_hf, cy=cy,
                    gz=gz, cz=cz, fd=fd, r_zx=share, r_alpha=r_alpha, r_beta=r_beta, ry_dc=1 / g_dc)


TERMS = ("zx", "alpha", "beta", "yy")


def misfit(freq, ports, conveyor, f0):
    """Mean squared relative error of the terms against the bench from f0 / 10 to 2 f0 (the
    band that sets the dominant pair and the -3 dB point)."""
    keep = (freq >= f0 / 10) & (freq <= 2 * f0)
    s = 2j * math.pi * freq[keep]
    total = 0.0
    for name in TERMS:
        modelled = getattr(conveyor, name)(s)
        total += float(np.mean(np.abs(modelled / ports[name][keep] - 1) ** 2))
    return total


DOUBLETS = np.geomspace(0.2e6, 5e6, 57)


def fit_conveyor(freq, ports, at=(F0_LOW, F0_HIGH), doublets=DOUBLETS):
    """Both ranges' terms at one code, matched at the frequencies `at`, with the one doublet
    frequency that fits both windows best."""
    return fit_conveyor_codes([(freq, ports)], [at], doublets)[0]


def fit_conveyor_codes(sweeps, ats, doublets=DOUBLETS):
    """Both ranges' terms at each code, sweeps[i] = (freq, ports) matched at the frequencies
    ats[i], with one doublet frequency for all: the doublet is the level shift's R and C, which no
    code changes. A doublet fitted at each code apart wandered from 1.7 to 3.8 MHz between codes 16
    and 48 at sf, -40 C, and the model's f0 in the high range read 1 point higher than with one."""
    best = None
    for fd in doublets:
        try:
            pairs = [tuple(_fit_range(freq, ports, f0, fd) for f0 in at)
                     for (freq, ports), at in zip(sweeps, ats)]
        except measure.MeasureError:
            continue
        error = sum(misfit(freq, ports, c, f0)
                    for (freq, ports), pair, at in zip(sweeps, pairs, ats) for c, f0 in zip(pair, at))
        if best is None or error < best[0]:
            best = (error, pairs)
    if best is None:
        raise measure.MeasureError("no doublet frequency gives positive port terms")
    return best[1]


# COMMAND BENCH

def _bench_text(setup, name):
    """A bench deck of benches/ with its includes made absolute and the corner's models."""
    text = (setup.root / "benches" / name).read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include benches/", f".include {setup.root}/benches/")
    body = body.replace(".include ip/", f".include {setup.root}/ip/")
    return (f"{title}\n.include {setup.header}\n.include {setup.netlist}\n.temp {setup.temp}\n"
            f".param vdd={setup.vdd}\n" + body.replace("{vdd}", str(setup.vdd)))


def _with_code(text, code):
    """The conveyor deck with its trim mirror set to code (bits on DC at the rails)."""
    line = next((l for l in text.splitlines() if l.startswith("xrig ")), None)
    if line is None:
        raise spice.SpiceError("the conveyor bench has no conveyor_rig instance to set the code on")
    fields = line.split()
    if len(fields) != 16 or fields[-1] != "conveyor_rig":
        raise spice.SpiceError(f"unexpected conveyor_rig line: {line}")
    # ports T5 .. T0 follow VDD VCM VBN VBP P1 N1 X2 LOAD2
    bits = ["VDD" if level else "0" for level in filterbench.bit_levels(code)]
    return text.replace(line, " ".join(fields[:9] + bits + fields[15:]))


FILTERED_DEVICES = ("xdut", "xopen", "xshort")


def _with_i0_filter(text):
    """The bench with each conveyor under test fed through i0_filter, as cc_b is in the core."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in FILTERED_DEVICES:
            source, sink = fields[6], fields[7]
            fields[6], fields[7] = source + "F", sink + "F"
            lines.append(" ".join(fields))
            lines.append(f"xfilt_{fields[0]} 0 VCM {source} {sink} {source}F {sink}F i0_filter")
        else:
            lines.append(line)
    if len(lines) == len(text.splitlines()):
        raise spice.SpiceError("no conveyor under test to filter in the bench")
    return "\n".join(lines) + "\n"


PORT_SWEEPS = ("* X driven", "* X of the second conveyor driven")


def _port_sweeps(text):
    """The conveyor bench with its control section cut to the X, Y and Z sweeps: the operating
    point print, the second conveyor's sweep and the supply steps are the bench's own figures, and
    each would solve the operating point again."""
    head, control = text.split(".control\n", 1)
    start, end = (control.find(f"\n{mark}") for mark in PORT_SWEEPS)
    if start < 0 or end < start:
        raise spice.SpiceError(f"the conveyor bench lacks the sections {PORT_SWEEPS}")
    return head + ".control" + control[start:end + 1] + ".endc\n.end\n"


def _conveyor_ports(setup, code, filtered=False):
    """Port terms of the conveyor bench (benches/conveyor.sp) at a code, against frequency."""
    tag = f"conveyor_c{code}" + ("_b" if filtered else "")
    text = _port_sweeps(_with_code(_bench_text(setup, "conveyor.sp"), code))
    spice.run(_with_i0_filter(text) if filtered else text, setup.workdir, tag)
    folder = setup.workdir / tag
    folder.mkdir(exist_ok=True)
    for port in ("x", "y", "z"):
        (setup.workdir / f"conveyor_{port}.txt").replace(folder / f"conveyor_{port}.txt")
    return post.conveyor_ports(folder)


def _conveyor_noise(setup, filtered=False):
    """Z noise current densities (A^2/Hz) with X open and with X on VCM (benches/conveyor_noise.sp)."""
    text = _bench_text(setup, "conveyor_noise.sp")
    spice.run(_with_i0_filter(text) if filtered else text, setup.workdir,
              "conveyor_noise" + ("_b" if filtered else ""))
    spectra = {}
    for case in ("open", "short"):
        table = spice.read_table(setup.workdir / f"noise_{case}.txt", 2)
        spectra[case] = (table[:, 0], table[:, 1] ** 2)
    if not np.array_equal(spectra["open"][0], spectra["short"][0]):
        raise spice.SpiceError("the two noise sweeps differ")
    return spectra["open"][0], spectra["open"][1], spectra["short"][1]


def refer_noise(conveyor, freq, open_z, short_z):
    """e_n and i_n at X from the Z noise with X open (alpha i_n) and on VCM (alpha e_n / Zx)."""
    s = 2j * math.pi * np.asarray(freq)
    alpha2 = np.abs(conveyor.alpha(s)) ** 2
    in_white, in_corner = flicker_fit(freq, open_z / alpha2)
    en_white, en_corner = flicker_fit(freq, short_z * np.abs(conveyor.zx(s)) ** 2 / alpha2)
    return dataclasses.replace(conveyor, en_white=en_white, en_corner=en_corner, in_white=in_white,
                               in_corner=in_corner)


def _passives_deck(setup, freq_line):
    lines = [
        "banks and fixture for the model",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {setup.root}/benches/fixture.spice",
        f".temp {setup.temp}",
        f"vdd VDD 0 {setup.vdd}",
        f"vhigh HIGH 0 {setup.vdd}",
        f"vbot BOT 0 {setup.vdd / 2}",
    ]
    names = []
    for bank in (1, 2):
        for high, pin in ((0, "0"), (1, "HIGH")):
            name = f"b{bank}r{high}"
            names.append(name)
            lines.append(f"v{name} T{name} BOT dc 0 ac 1")
            lines.append(f"x{name} VDD 0 T{name} BOT {pin} capbank{bank}")
    lines += ["vsrc TSRC BOT dc 0 ac 1", "xsrc TSRC BOT 0 source_impedance",
              "vload TLOAD BOT dc 0 ac 1", "xload TLOAD BOT 0 rload",
              "vadc TADC BOT dc 0 ac 1", "xadc TADC BOT adc_capacitor"]
    names += ["src", "load", "adc"]
    vectors = " ".join(f"real(i(v{n})) imag(i(v{n}))" for n in names)
    lines += [".control", freq_line, f"wrdata passives.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines), names


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def core_wire_loads(text):
    """The core netlist's wire-load estimates, capacitance by node: every line 'cw_NAME NODE VSS
    VALUE' (value with an f, p, n or u suffix), summed by node."""
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw_"):
            continue
        if len(fields) < 4 or fields[2] != "VSS" or fields[3][-1:].lower() not in SCALE:
            raise spice.SpiceError(f"unread wire-load line: {line}")
        try:
            value = float(fields[3][:-1]) * SCALE[fields[3][-1].lower()]
        except ValueError as error:
            raise spice.SpiceError(f"unread wire-load line: {line}") from error
        loads[fields[1]] = loads.get(fields[1], 0.0) + value
    if not loads:
        raise spice.SpiceError("the core netlist has no wire-load estimates")
    return loads


def _passives(setup):
    """Bank capacitances in each range, over that range's band, and the fixture's parts, each with
    the core's wire-load estimate on its node (A, B, IN, and IOUT with OUT)."""
    deck, names = _passives_deck(setup, "ac dec 20 10k 100meg")
    spice.run(deck, setup.workdir, "passives")
    freq, currents = spice.complex_columns(spice.read_table(setup.workdir / "passives.txt", 4 * len(names)),
                                           len(names))
    # a 1 V source drives each part, and i(v) flows into the source: the part draws -i
    y = {name: -current for name, current in zip(names, currents)}
    wires = core_wire_loads((setup.root / "ip" / "sikquad_core.spice").read_text())
    try:
        wire_a, wire_b, wire_in, wire_out = wires["A"], wires["B"], wires["IN"], wires["IOUT"] + wires["OUT"]
    except KeyError as error:
        raise spice.SpiceError(f"the core netlist has no wire load on {error}") from error
    c1 = tuple(capacitance(freq, y[f"b1r{high}"], fit_band(high)) + wire_a for high in (0, 1))
    c2 = tuple(capacitance(freq, y[f"b2r{high}"], fit_band(high)) + wire_b for high in (0, 1))
    rs, cs = port_rc(freq, y["src"], (1e6, 10e6))
    cs += wire_in
    rl, cl = port_rc(freq, y["load"], (1e6, 10e6))
    cl += capacitance(freq, y["adc"], (1e6, 10e6)) + wire_out
    return c1, c2, Fixture(rs=rs, cs=cs, rl=rl, cl=cl, temp=setup.temp)


NOISE_FIELDS = ("en_white", "en_corner", "in_white", "in_corner")


def _with_noise(pairs, setup, filtered):
    """Each (low, high) pair with its noise, referred at the noise bench's code, the same at both codes."""
    noise = _conveyor_noise(setup, filtered)
    referred = [refer_noise(at_code(pairs[0][high], pairs[1][high], NOISE_CODE), *noise) for high in (0, 1)]
    return tuple(tuple(dataclasses.replace(pair[high], **{f: getattr(referred[high], f) for f in NOISE_FIELDS})
                       for high in (0, 1)) for pair in pairs)


def characterise(setup):
    """The model's parameters at the corner from single-conveyor and passive runs: cc_in and cc_a as
    the conveyor bench's conveyor, cc_b as the same with its I0 line filter."""
    ports = {code: _conveyor_ports(setup, code) for code in TRIM_CODES}
    ports_b = {code: _conveyor_ports(setup, code, filtered=True) for code in TRIM_CODES}
    rx_dc = {code: post._at(freq, table["zx"], LOW_FREQUENCY).real for code, (freq, table) in ports.items()}
    c1, c2, fixture = _passives(setup)
    # the terms at each code are matched at each range's f0 at that code, found by the model itself
    at = {code: (F0_LOW, F0_HIGH) for code in TRIM_CODES}
    for _ in range(3):
        ats = [at[code] for code in TRIM_CODES]
        filt = Filter(conveyor=tuple(fit_conveyor_codes([ports[code] for code in TRIM_CODES], ats)),
                      conveyor_b=tuple(fit_conveyor_codes([ports_b[code] for code in TRIM_CODES], ats)),
                      c1=c1, c2=c2, fixture=fixture)
        at = {code: tuple(f0_q(filt, code, high)[0] for high in (False, True)) for code in TRIM_CODES}
    return dataclasses.replace(filt, conveyor=_with_noise(filt.conveyor, setup, False),
                               conveyor_b=_with_noise(filt.conveyor_b, setup, True)), rx_dc


def parameters(filt):
    def sets(pairs):
        return [[dataclasses.asdict(c) for c in pair] for pair in pairs]
    return {"codes": list(TRIM_CODES), "conveyor": sets(filt.conveyor),
            "conveyor_b": None if filt.conveyor_b is None else sets(filt.conveyor_b),
            "c1": list(filt.c1), "c2": list(filt.c2), "fixture": dataclasses.asdict(filt.fixture)}


def from_parameters(data):
    if list(data["codes"]) != list(TRIM_CODES):
        raise measure.MeasureError(f"parameters taken at codes {data['codes']}, not {TRIM_CODES}")

    def sets(pairs):
        return None if pairs is None else tuple(tuple(Conveyor(**c) for c in pair) for pair in pairs)
    return Filter(conveyor=sets(data["conveyor"]), conveyor_b=sets(data.get("conveyor_b")),
                  c1=tuple(data["c1"]), c2=tuple(data["c2"]), fixture=Fixture(**data["fixture"]))


def _print_parameters(filt, rx_dc):
    for code in TRIM_CODES:
        print(f"rx_dc_ohm_c{code} = {rx_dc[code]:.2f}")
    print(f"rx_exponent_m = {rx_exponent(rx_dc[TRIM_CODES[0]], rx_dc[TRIM_CODES[1]]):.4f}")
    variants = [("", filt.conveyor)] + ([("_b", filt.conveyor_b)] if filt.conveyor_b is not None else [])
    for suffix, pairs in variants:
        _print_sets(pairs, suffix)
    for suffix, pairs in variants:
        cc = pairs[0][NOISE_HIGH_RANGE]
        print(f"en_nv_rthz{suffix} = {math.sqrt(cc.en_white) * 1e9:.3f}")
        print(f"en_corner_khz{suffix} = {cc.en_corner / 1e3:.2f}")
        print(f"in_pa_rthz{suffix} = {math.sqrt(cc.in_white) * 1e12:.3f}")
        print(f"in_corner_khz{suffix} = {cc.in_corner / 1e3:.2f}")
    _print_passives(filt)


def _print_sets(pairs, suffix):
    for code, pair in zip(TRIM_CODES, pairs):
        for cc, name in zip(pair, ("lo", "hi")):
            tag = f"{name}_c{code}{suffix}"
            print(f"rx_ohm_{tag} = {cc.rx:.2f}")
            print(f"lx_nh_{tag} = {cc.lx * 1e9:.2f}")
            print(f"alpha0_{tag} = {cc.alpha0:.5f}")
            print(f"alpha_pole_mhz_{tag} = {cc.fa / 1e6:.2f}")
            print(f"beta0_{tag} = {cc.beta0:.5f}")
            print(f"beta_pole_mhz_{tag} = {cc.fb / 1e6:.2f}")
            print(f"ry_kohm_{tag} = {cc.ry / 1e3:.2f}")
            print(f"ry_dc_kohm_{tag} = {cc.ry_dc / 1e3:.2f}")
            print(f"cy_pf_{tag} = {cc.cy * 1e12:.4f}")
            print(f"gz_us_{tag} = {cc.gz * 1e6:.4f}")
            print(f"cz_pf_{tag} = {cc.cz * 1e12:.4f}")
            print(f"doublet_mhz_{tag} = {cc.fd / 1e6:.3f}")
            print(f"r_zx_{tag} = {cc.r_zx:.5f}")
            print(f"r_alpha_{tag} = {cc.r_alpha:.5f}")
            print(f"r_beta_{tag} = {cc.r_beta:.5f}")


def _print_passives(filt):
    for name, caps in (("c1", filt.c1), ("c2", filt.c2)):
        print(f"{name}_lo_pf = {caps[0] * 1e12:.4f}")
        print(f"{name}_hi_pf = {caps[1] * 1e12:.4f}")
    fx = filt.fixture
    print(f"source_kohm = {fx.rs / 1e3:.3f}")
    print(f"source_pf = {fx.cs * 1e12:.4f}")
    print(f"load_ohm = {fx.rl:.2f}")
    print(f"load_pf = {fx.cl * 1e12:.4f}")


def _transistor_snr(setup):
    spice.run(_bench_text(setup, "noise.sp"), setup.workdir, "filter_noise")
    return post.noise_figures(setup.workdir)["snr_db"]


def _filter_readings(setup, code):
    """f0, Q and corner of the transistor filter at the corner at a code, both ranges in one run."""
    cases = [filterbench.Case(f"filter_{'hi' if high else 'lo'}_c{code}", code, high, setup.temp)
             for high in (False, True)]
    found = trim.readings(setup, cases, f"filter_c{code}")
    return [found[case.tag] for case in cases]


def compare_mid_code(setup, filt):
    """f0, Q and the -3 dB frequency at code 32 in both ranges, and the SNR in the noise bench's
    state."""
    transistors = _filter_readings(setup, REFERENCE_CODE)
    for high, name in ((False, "lo"), (True, "hi")):
        model, real = reading(filt, REFERENCE_CODE, high), transistors[high]
        print(f"f0_model_mhz_{name} = {model.f0 / 1e6:.5f}")
        print(f"f0_transistors_mhz_{name} = {real.f0 / 1e6:.5f}")
        print(f"f0_err_pct = {100 * (model.f0 / real.f0 - 1):.4f}")
        print(f"q_model_{name} = {model.q:.4f}")
        print(f"q_transistors_{name} = {real.q:.4f}")
        print(f"q_err = {model.q - real.q:.4f}")
        print(f"corner_model_mhz_{name} = {model.corner / 1e6:.5f}")
        print(f"corner_transistors_mhz_{name} = {real.corner / 1e6:.5f}")
        print(f"corner_err_pct = {100 * (model.corner / real.corner - 1):.4f}")
    snr_model, noise_rms = snr_db(filt)
    snr_transistors = _transistor_snr(setup)
    print(f"noise_model_uv_rms = {noise_rms * 1e6:.3f}")
    print(f"snr_model_db = {snr_model:.3f}")
    print(f"snr_transistors_db = {snr_transistors:.3f}")
    print(f"snr_err_db = {snr_model - snr_transistors:.3f}")


def fitted_code(f0_at):
    """The production trim's unrounded code from f0 at the two trim codes, f0_at(code) -> Hz."""
    n, prefactor = trim.fit_power_law(f0_at(TRIM_CODES[0]), f0_at(TRIM_CODES[1]))
    return trim.exact_code(F0_LOW, n, prefactor)


def compare_trim(setup, filt):
    """The production trim on the model and on the transistors, and Q at the transistors' code.

    The codes are compared unrounded, from the procedure's two-point fit, so that the comparison
    holds where the model's code falls just outside 0..63."""
    result, ranges = trim.trimmed(setup, setup.temp)
    exact_model = fitted_code(lambda code: f0_q(filt, code, False)[0])
    exact_transistors = fitted_code(ranges)
    code_transistors = result.code
    transistors = {high: ranges.reading(code_transistors, high) for high in (False, True)}
    try:
        print(f"code_model = {trimmed_code(filt).code}")
    except trim.TrimError as error:
        print(f"model: the production trim stops: {error}")
    print(f"code_transistors = {code_transistors}")
    print(f"code_exact_model = {exact_model:.2f}")
    print(f"code_exact_transistors = {exact_transistors:.2f}")
    print(f"code_err = {exact_model - exact_transistors:.2f}")
    for high, name in ((False, "lo"), (True, "hi")):
        q_model = f0_q(filt, code_transistors, high)[1]
        q_transistors = transistors[high][1]
        print(f"q_model_{name} = {q_model:.4f}")
        print(f"q_transistors_{name} = {q_transistors:.4f}")
        print(f"q_err = {q_model - q_transistors:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--trim"]):
        print("usage: python3 -m sikquad.model [--trim]", file=sys.stderr)
        return 2
    try:
        setup = filterbench.Setup.from_environment()
        filt, rx = characterise(setup)
        (setup.workdir / "model_parameters.json").write_text(json.dumps(parameters(filt), indent=1) + "\n")
        _print_parameters(filt, rx)
        if argv:
            compare_trim(setup, filt)
        else:
            compare_mid_code(setup, filt)
    except (trim.TrimError, measure.MeasureError, spice.SpiceError, np.linalg.LinAlgError,
            StopIteration, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math

import numpy as np
import pytest

from sikquad import measure, post, spice
from support import figures, write_ac

FREQ = np.geomspace(1e2, 1e9, 281)
S = 2j * np.pi * FREQ


def two_pole_loop(gain, f1, f2):
    """Loop gain, its crossover and its phase margin in closed form."""
    loop = gain / ((1 + S / (2 * np.pi * f1)) * (1 + S / (2 * np.pi * f2)))
    # (1 + x / f1^2)(1 + x / f2^2) = gain^2 with x = fc^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))
    return loop, crossover, margin


def write_bench(folder, z_lo, z_hi):
    loop_lo, _, _ = two_pole_loop(1e4, 3e3, 100e6)
    loop_hi, _, _ = two_pole_loop(1e4, 3e3, 30e6)
    write_ac(folder / "stability.txt", FREQ, loop_lo, loop_hi)
    write_ac(folder / "zvcm.txt", FREQ, z_lo, z_hi)


def test_stability_margin_and_impedance(tmp_path, capsys):
    # lo: 40 Ohm with a 0.4 uH output; hi: 40 Ohm || 100 pF, two different readings at 20 MHz
    z_lo = 40 + S * 0.4e-6
    z_hi = 40 / (1 + S * 40 * 100e-12)
    write_bench(tmp_path, z_lo, z_hi)
    post.stability(tmp_path)
    got = figures(capsys)
    w = 2 * np.pi * 20e6
    assert got["zvcm_ohm"] == pytest.approx([math.hypot(40, w * 0.4e-6),
                                             40 / math.hypot(1, w * 40 * 100e-12)], rel=2e-3)
    _, crossover_lo, margin_lo = two_pole_loop(1e4, 3e3, 100e6)
    _, crossover_hi, margin_hi = two_pole_loop(1e4, 3e3, 30e6)
    assert got["pm_deg"] == pytest.approx([margin_lo, margin_hi], abs=0.2)
    assert got["crossover_mhz_lo"][0] == pytest.approx(crossover_lo / 1e6, rel=0.01)
    assert got["crossover_mhz_hi"][0] == pytest.approx(crossover_hi / 1e6, rel=0.01)


def test_impedance_is_a_magnitude(tmp_path, capsys):
    # a capacitive reading must come out positive, not as its negative imaginary part
    z = 1 / (S * 200e-12)
    write_bench(tmp_path, z, 2 * z)
    post.stability(tmp_path)
    got = figures(capsys)
    expected = 1 / (2 * np.pi * 20e6 * 200e-12)
    assert got["zvcm_ohm"] == pytest.approx([expected, 2 * expected], rel=2e-3)


def test_impedance_missing_fails(tmp_path):
    loop, _, _ = two_pole_loop(1e4, 3e3, 100e6)
    write_ac(tmp_path / "stability.txt", FREQ, loop, loop)
    with pytest.raises(spice.SpiceError):
        post.stability(tmp_path)


def test_impedance_garbled_fails(tmp_path):
    write_bench(tmp_path, 40 + 0 * S, 40 + 0 * S)
    (tmp_path / "zvcm.txt").write_text("1e2 40 1e2 0 1e2 40\n")
    with pytest.raises(spice.SpiceError):
        post.stability(tmp_path)


def test_impedance_sweep_short_of_20_mhz_fails(tmp_path):
    loop, _, _ = two_pole_loop(1e4, 3e3, 100e6)
    write_ac(tmp_path / "stability.txt", FREQ, loop, loop)
    short = FREQ[FREQ < 10e6]
    write_ac(tmp_path / "zvcm.txt", short, 40 + 0j * short, 40 + 0j * short)
    with pytest.raises(measure.MeasureError):
        post.stability(tmp_path)

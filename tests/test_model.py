import dataclasses
import math

import numpy as np
import pytest

from sikquad import measure, model, spice, trim
from sikquad.design import F0_HIGH, F0_LOW, N0
from support import figures

R = 1.75e3
C1, C2 = 32e-12, 64e-12
FREQ = model.sweep()
OPEN = 1e30


def ideal(alpha0=1.0, beta0=1.0, **terms):
    terms = {"rx": R, **terms}
    return model.Conveyor(lx=0.0, alpha0=alpha0, fa=OPEN, beta0=beta0, fb=OPEN, ry=OPEN, cy=0.0, gz=0.0,
                          cz=0.0, **terms)


def biquad(conveyor=None, c1=(C1, C1 / 4), c2=(C2, C2 / 4), rs=20e3, cs=2e-12, rl=1.9e3, cl=2e-12, m=0.0):
    """Ideal unless told: Rx = R at code 32, following I0^-m."""
    conveyor = ideal() if conveyor is None else conveyor
    pairs = tuple((dataclasses.replace(conveyor, rx=conveyor.rx * ((N0 + code) / (N0 + 32)) ** -m),) * 2
                  for code in (16, 48))
    return model.Filter(conveyor=pairs, c1=c1, c2=c2, fixture=model.Fixture(rs=rs, cs=cs, rl=rl, cl=cl))


# THE NODAL EQUATIONS

def test_ideal_conveyors_give_the_biquad():
    filt = biquad()
    gain = model.response(FREQ, filt, 32, False)
    s = 2j * np.pi * FREQ
    source = 1 / (1 / 20e3 + s * 2e-12)
    k = source / (source + R)
    assert np.allclose(gain, -k / (s**2 * C1 * C2 * R**2 + s * C2 * R + 1), rtol=1e-9)
    f0, q = model.f0_q(filt, 32, False)
    assert f0 == pytest.approx(1 / (2 * math.pi * R * math.sqrt(C1 * C2)), rel=0.002)
    assert q == pytest.approx(math.sqrt(C1 / C2), rel=0.002)


def test_the_high_range_takes_its_own_banks():
    filt = biquad()
    assert model.f0_q(filt, 32, True)[0] == pytest.approx(4 * model.f0_q(filt, 32, False)[0], rel=0.003)


def test_current_gain_error_moves_q_not_f0_and_sign_matters():
    f_ideal, q_ideal = model.f0_q(biquad(), 32, False)
    f_low, q_low = model.f0_q(biquad(ideal(alpha0=0.9)), 32, False)
    # D(s) = s^2 C1 C2 R^2 + s R (C1 (1 - alpha) + C2) + 1 with beta = 1
    assert f_low == pytest.approx(f_ideal, rel=0.002)
    assert q_low == pytest.approx(math.sqrt(C1 * C2) / (C1 * 0.1 + C2), rel=0.003)
    # a CCCII- in place of the CCCII+ flips the DC gain and damps the pair
    filt = biquad(ideal(alpha0=-1.0))
    _, q_minus, _, dc_minus = measure.pole_pair(FREQ, model.response(FREQ, filt, 32, False))
    assert dc_minus.real > 0
    assert q_minus == pytest.approx(math.sqrt(C1 * C2) / (2 * C1 + C2), rel=0.003)


def test_terms_follow_i0_between_the_codes_and_one_conveyor_s_rx_moves_f0_by_half():
    filt = biquad(m=0.8)
    rx = {code: filt.conveyors(False, code)["cc_a"].rx for code in (16, 32, 48, 63)}
    assert rx[32] == pytest.approx(R, rel=1e-9)
    assert rx[63] / rx[16] == pytest.approx(((N0 + 63) / (N0 + 16)) ** -0.8, rel=1e-9)
    assert filt.rx_exponent() == pytest.approx(0.8, rel=1e-9)
    low = dataclasses.replace(ideal(), lx=100e-9, alpha0=0.99)
    high = dataclasses.replace(ideal(), lx=-20e-9, alpha0=0.98)
    middle = model.at_code(low, high, 32)
    share = math.log((N0 + 32) / (N0 + 16)) / math.log((N0 + 48) / (N0 + 16))
    assert middle.lx == pytest.approx(100e-9 - share * 120e-9, rel=1e-9)
    assert middle.alpha0 == pytest.approx(0.99 * (0.98 / 0.99) ** share, rel=1e-12)
    f_nominal = model.f0_q(biquad(), 32, False)[0]
    # f0 ~ 1 / sqrt(Rx_a Rx_b): 4% on cc_b alone gives about -2%, on cc_in none
    f_b = model.f0_q(dataclasses.replace(biquad(), rx_scale=(1.0, 1.0, 1.04)), 32, False)[0]
    f_in = model.f0_q(dataclasses.replace(biquad(), rx_scale=(1.04, 1.0, 1.0)), 32, False)[0]
    assert f_b / f_nominal == pytest.approx(1 / math.sqrt(1.04), rel=0.003)
    assert f_in / f_nominal == pytest.approx(1.0, abs=0.003)


def test_a_singular_term_fails():
    filt = biquad(ideal(), rs=float("nan"))
    with pytest.raises((np.linalg.LinAlgError, ValueError, measure.MeasureError)):
        model.f0_q(filt, 32, False)


# NOISE

KT4 = 4 * model.BOLTZMANN * (27 + model.KELVIN)
LOW = np.array([1e3, 2e3])


def test_resistors_alone_give_their_thermal_noise_at_low_frequency():
    filt = biquad()
    k = 20e3 / (20e3 + R)
    expected = KT4 / 20e3 * (k * 1.9e3) ** 2 + KT4 * 1.9e3
    assert model.output_noise(LOW, filt, 32, False) == pytest.approx([expected] * 2, rel=1e-3)


def test_conveyor_noise_reaches_the_output_with_its_gain():
    quiet = model.output_noise(LOW, biquad(), 32, False)
    k = 20e3 / (20e3 + R)
    # i_n of cc_in adds to the input current; i_n of cc_b is cancelled by cc_b's own X
    noisy = model.output_noise(LOW, biquad(ideal(in_white=1e-22)), 32, False) - quiet
    assert noisy == pytest.approx([1e-22 * (k * 1.9e3) ** 2 * 2] * 2, rel=0.02)
    # e_n of cc_in: I_x falls by e_n / (Rs + Rx); e_n of cc_a and cc_b each add
    noisy = model.output_noise(LOW, biquad(ideal(en_white=1e-16)), 32, False) - quiet
    assert noisy[0] > 1e-16 * (1.9e3 / (20e3 + R)) ** 2
    # the flicker corner doubles the density at the corner frequency
    flicker = model.output_noise(np.array([1e3]), biquad(ideal(in_white=1e-22, in_corner=1e3)), 32, False)
    assert flicker[0] - quiet[0] == pytest.approx(2 * noisy_in(quiet), rel=0.02)


def noisy_in(quiet):
    return (model.output_noise(np.array([1e3]), biquad(ideal(in_white=1e-22)), 32, False) - quiet[0])[0]


def test_snr_falls_by_ten_db_with_ten_times_the_noise_power():
    filt = biquad(ideal(in_white=1e-21))
    louder = biquad(ideal(in_white=1e-20))
    rs_only = model.snr_db(filt)[0] - model.snr_db(louder)[0]
    assert 0 < rs_only <= 10.0 + 1e-6


# FITS

F = np.geomspace(1e4, 2e8, 201)
S = 2j * np.pi * F


def test_one_pole_fit_finds_a_known_pole_and_rejects_a_lead():
    h = 0.98 / (1 + S / (2 * np.pi * 70e6))
    h0, pole = model.one_pole(F, h, (F0_HIGH, F0_HIGH))
    assert h0 == pytest.approx(0.98, rel=1e-4)
    assert pole == pytest.approx(70e6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        model.one_pole(F, 0.98 * (1 + S / (2 * np.pi * 70e6)), (F0_HIGH, F0_HIGH))


def test_port_rc_and_capacitance():
    y = 1 / 250e3 + S * 1.1e-12
    r, c = model.port_rc(F, y, (1e6, 10e6))
    assert r == pytest.approx(250e3, rel=1e-6)
    assert c == pytest.approx(1.1e-12, rel=1e-6)
    assert model.capacitance(F, S * 16e-12, (4e6, 16e6)) == pytest.approx(16e-12, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        model.port_rc(F, -y, (1e6, 10e6))
    with pytest.raises(measure.MeasureError):
        model.capacitance(F, y, (1.0e6, 1.01e6))


def test_port_gc_keeps_the_sign():
    for g in (4e-6, -1.2e-7):
        got_g, got_c = model.port_gc(F, g + S * 0.2e-12, (8e6, 16e6))
        assert got_g == pytest.approx(g, rel=1e-6)
        assert got_c == pytest.approx(0.2e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model.port_gc(F, 1e-6 + S * 0.2e-12, (1.0e6, 1.01e6))


def test_rx_exponent_in_both_orders_and_garbled():
    rx16, rx48 = 2462.0, 1458.0
    m = model.rx_exponent(rx16, rx48)
    assert m == pytest.approx(math.log(rx16 / rx48) / math.log((N0 + 48) / (N0 + 16)))
    assert model.rx_exponent(rx48, rx16) == pytest.approx(-m)
    for bad in ((0.0, rx48), (rx16, float("nan")), (-1.0, rx48)):
        with pytest.raises(measure.MeasureError):
            model.rx_exponent(*bad)


def test_flicker_fit_finds_white_level_and_corner():
    f = np.geomspace(1e3, 25e6, 200)
    white, corner = model.flicker_fit(f, 4e-24 * (1 + 200e3 / f))
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert corner == pytest.approx(200e3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model.flicker_fit(f, -np.ones(f.size))
    with pytest.raises(measure.MeasureError):
        model.flicker_fit(f[:3], np.ones(3))


def synthetic_ports(conveyor):
    return {"zx": conveyor.zx(S), "alpha": conveyor.alpha(S), "beta": conveyor.beta(S),
            "yy": conveyor.yy(S), "yz": conveyor.yz(S)}


def test_fit_conveyor_recovers_a_conveyor_of_its_own_form():
    true = model.Conveyor(rx=1800.0, lx=120e-9, alpha0=0.995, fa=68e6, beta0=0.93, fb=95e6,
                          ry=90e3, cy=0.95e-12, gz=1 / 3e6, cz=0.15e-12, fd=1.2e6, r_zx=1.006,
                          r_alpha=0.997, r_beta=1.008, ry_dc=266e3)
    ports = synthetic_ports(true)
    low, high = model.fit_conveyor(F, ports, doublets=np.geomspace(0.6e6, 2.4e6, 9))
    for fitted in (low, high):
        assert fitted.fd == pytest.approx(1.2e6, rel=1e-6)
        for name in ("rx", "lx", "alpha0", "fa", "beta0", "fb", "ry", "cy", "r_zx", "r_alpha",
                     "r_beta", "ry_dc"):
            assert getattr(fitted, name) == pytest.approx(getattr(true, name), rel=2e-3), name


def test_refer_noise_inverts_open_and_short():
    conveyor = ideal(alpha0=0.98)
    f = np.geomspace(1e3, 25e6, 120)
    in2, en2 = 2e-23 * (1 + 400e3 / f), 1.6e-16 * (1 + 200e3 / f)
    open_z = in2 * 0.98**2
    short_z = en2 * 0.98**2 / R**2
    fitted = model.refer_noise(conveyor, f, open_z, short_z)
    assert fitted.in_white == pytest.approx(2e-23, rel=1e-6)
    assert fitted.in_corner == pytest.approx(400e3, rel=1e-6)
    assert fitted.en_white == pytest.approx(1.6e-16, rel=1e-6)
    assert fitted.en_corner == pytest.approx(200e3, rel=1e-6)


# THE TRIM ON THE MODEL

def centred(scale):
    """A filter whose f0 at code 32 is F0_LOW times scale, Rx ~ 1 / I0."""
    rx = 1 / (2 * math.pi * F0_LOW * scale * math.sqrt(C1 * C2))
    return biquad(dataclasses.replace(ideal(), rx=rx), m=1.0)


def test_trim_picks_the_centre_code_and_moves_the_right_way():
    assert model.trimmed_code(centred(1.0)).code in (31, 32, 33)
    # f0 10% low needs more current: a higher code; 10% high a lower one
    assert model.trimmed_code(centred(0.9)).code > 36
    assert model.trimmed_code(centred(1.1)).code < 28


def test_parameters_round_trip():
    filt = biquad(ideal(in_white=1e-22, fd=1e6, r_zx=1.01))
    again = model.from_parameters(model.parameters(filt))
    assert again == filt


def test_with_code_sets_the_bits():
    text = "title\nxrig VDD VCM VBN VBP P1 N1 X2 LOAD2 VDD 0 0 0 0 0 conveyor_rig\n"
    rig = "xrig VDD VCM VBN VBP P1 N1 X2 LOAD2 "
    assert rig + "0 VDD 0 0 0 0 conveyor_rig" in model._with_code(text, 16)
    assert rig + "VDD VDD 0 0 0 0 conveyor_rig" in model._with_code(text, 48)
    assert rig + "0 0 0 0 0 VDD conveyor_rig" in model._with_code(text, 1)


def test_with_code_needs_the_rig():
    with pytest.raises(spice.SpiceError):
        model._with_code("title\nxtrim VDD 0 VBN VBP 0 0 0 0 0 VDD P1 N1 P2 N2 P3 N3 trim_mirror\n", 16)
    with pytest.raises(spice.SpiceError):
        model._with_code("title\nxrig VDD VCM VBN VBP P1 N1 X2 VDD 0 0 0 0 0 conveyor_rig\n", 16)


def test_the_i0_filter_goes_into_the_lines_of_the_conveyor_under_test_only():
    text = ("title\nxdut VDD 0 Y XM Z P1 N1 VBN VBP cccii\nxcc_2 VDD 0 VCM X2 VCM P2 N2 VBN VBP cccii\n")
    filtered = model._with_i0_filter(text)
    assert "xdut VDD 0 Y XM Z P1F N1F VBN VBP cccii" in filtered
    assert "xfilt_xdut 0 VCM P1 N1 P1F N1F i0_filter" in filtered
    assert "xcc_2 VDD 0 VCM X2 VCM P2 N2 VBN VBP cccii" in filtered
    with pytest.raises(model.spice.SpiceError):
        model._with_i0_filter("title\nxcc_2 VDD 0 VCM X2 VCM P2 N2 VBN VBP cccii\n")


def test_cc_b_takes_its_own_terms():
    filt = biquad()
    other = dataclasses.replace(ideal(), rx=2 * R)
    filt = dataclasses.replace(filt, conveyor_b=((other, other), (other, other)))
    conveyors = filt.conveyors(False, 32)
    assert conveyors["cc_b"].rx == pytest.approx(2 * R)
    assert conveyors["cc_a"].rx == pytest.approx(R) and conveyors["cc_in"].rx == pytest.approx(R)
    assert model.from_parameters(model.parameters(filt)) == filt


def test_port_sweeps_keep_the_three_port_runs_only():
    text = ("title\nvdd VDD 0 1.8\n.control\nop\necho \"vds_src_mv = 1\"\n* X driven: Rx\nac dec 20 10k 200meg\n"
            "* Y driven: beta\nac dec 20 10k 200meg\n* Z driven\nac dec 20 10k 200meg\n"
            "* X of the second conveyor driven: x2\nac dec 20 10k 200meg\n* Rx at the supplies\nop\n.endc\n.end\n")
    cut = model._port_sweeps(text)
    control = cut.split(".control\n", 1)[1]
    assert control.count("ac dec") == 3 and "\nop\n" not in "\n" + control
    assert "second conveyor" not in cut and "vdd VDD 0 1.8" in cut and cut.endswith(".endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        model._port_sweeps(text.replace("* X driven", "* X sweep"))


def test_core_wire_loads_sum_by_node_and_refuse_garbled_lines():
    text = ("cw_a A VSS 62f $ note\ncw_b B VSS 0.092p\ncw_out OUT VSS 23f\ncw_iout OUT VSS 20f\n"
            "xcore VDD VSS A B core\n")
    loads = model.core_wire_loads(text)
    assert loads["A"] == pytest.approx(62e-15) and loads["B"] == pytest.approx(92e-15)
    assert loads["OUT"] == pytest.approx(43e-15)
    for bad in ("cw_a A VSS 62\n", "cw_a A VSS sixf\n", "cw_a A\n", "cw_a A VDD 62f\n", "xcore A B core\n"):
        with pytest.raises(spice.SpiceError):
            model.core_wire_loads(bad)


def test_fit_conveyor_codes_takes_one_doublet_for_both_codes():
    common = dict(lx=120e-9, alpha0=0.995, fa=68e6, beta0=0.93, fb=95e6, ry=90e3, cy=0.95e-12,
                  gz=1 / 3e6, cz=0.15e-12, fd=1.2e6, r_zx=1.006, r_alpha=0.997, r_beta=1.008, ry_dc=266e3)
    low_code = model.Conveyor(rx=2400.0, **common)
    high_code = model.Conveyor(rx=1450.0, **common)
    fitted = model.fit_conveyor_codes([(F, synthetic_ports(low_code)), (F, synthetic_ports(high_code))],
                                      [(F0_LOW, F0_HIGH), (F0_LOW * 1.3, F0_HIGH * 1.3)],
                                      doublets=np.geomspace(0.6e6, 2.4e6, 9))
    assert [pair[0].fd for pair in fitted] == pytest.approx([1.2e6, 1.2e6], rel=1e-6)
    assert fitted[0][0].rx == pytest.approx(2400.0, rel=2e-3)
    assert fitted[1][1].rx == pytest.approx(1450.0, rel=2e-3)


# THE CORNER: the -3 dB frequency of the modelled response, read as the benches read it

@pytest.mark.parametrize("c1_scale, ratio", [(1.0, 1.0), (0.8, 0.8836), (1.3, 1.1211)])
def test_the_corner_is_the_pair_s_own_without_other_poles(c1_scale, ratio):
    # no source capacitance and no load capacitance: the response is the biquad alone
    filt = biquad(c1=(C1 * c1_scale, C1 * c1_scale / 4), cs=1e-18, cl=1e-18)
    for high in (False, True):
        found = model.reading(filt, 32, high)
        q = math.sqrt(c1_scale * C1 / C2)
        assert found.q == pytest.approx(q, rel=0.002)
        assert found.corner == pytest.approx(measure.biquad_f3db(found.f0, q), rel=0.002)
        # Q 0.632 puts the corner 11.6% under f0, Q 0.806 12.1% over it
        assert found.corner / found.f0 == pytest.approx(ratio, rel=0.003)


def test_the_source_capacitance_pulls_the_corner_down_in_the_high_range():
    plain = model.reading(biquad(cs=1e-18), 32, True)
    loaded = model.reading(biquad(cs=4e-12), 32, True)
    # (R || Rs) Cs = 6.4 ns: a pole near 25 MHz that takes about 2% of an 8 MHz corner
    assert loaded.corner < plain.corner * 0.99
    assert loaded.corner > plain.corner * 0.95


def test_compare_mid_code_prints_the_corner_against_the_transistors(monkeypatch, capsys):
    filt = biquad()

    def transistors(setup, code):
        # the transistors' corner 2% over the model's, f0 and Q the same
        return [trim.Reading(f.f0, f.q, f.corner * 1.02) for f in (model.reading(filt, code, high)
                                                                   for high in (False, True))]

    monkeypatch.setattr(model, "_filter_readings", transistors)
    monkeypatch.setattr(model, "_transistor_snr", lambda setup: 58.0)
    model.compare_mid_code(None, filt)
    found = figures(capsys)
    assert found["corner_err_pct"] == pytest.approx([100 * (1 / 1.02 - 1)] * 2, rel=1e-3)
    assert found["f0_err_pct"] == pytest.approx([0.0, 0.0], abs=1e-4)
    # the high range's corner a little under 4 times the low range's: the source's pole
    assert 3.8 < found["corner_model_mhz_hi"][0] / found["corner_model_mhz_lo"][0] < 4.0
    assert found["corner_transistors_mhz_lo"][0] == pytest.approx(1.02 * found["corner_model_mhz_lo"][0], rel=1e-4)


def test_the_model_s_trim_weighs_the_high_range():
    # the high range's banks 10% large: it reads 5% under 4 f_lo at every code
    base = centred(1.0)
    filt = dataclasses.replace(base, c1=(base.c1[0], base.c1[1] * 1.1), c2=(base.c2[0], base.c2[1] * 1.1))
    both = model.trimmed_code(filt)
    low_alone = trim.production_trim(lambda code: model.f0_q(filt, code, False)[0])
    assert both.f0_high == pytest.approx(model.f0_q(filt, both.code, True)[0], rel=1e-9)
    assert both.code >= low_alone.code
    assert abs(both.code - low_alone.code) <= 1

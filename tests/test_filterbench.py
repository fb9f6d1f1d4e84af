import types

import numpy as np
import pytest

from sikquad import filterbench, spice, trim


def test_split_cases_in_order():
    output = "\n".join(["header", "case = lo_c16", "Doing analysis at TEMP = 27.000000", "idd_op = 0.0013",
                        "case = lo_c48", "Doing analysis at TEMP = -40.000000", "idd_op = 0.0012"])
    parts = filterbench.split_cases(output, ["lo_c16", "lo_c48"])
    assert list(parts) == ["lo_c16", "lo_c48"]
    assert "TEMP = 27" in parts["lo_c16"] and "TEMP = -40" not in parts["lo_c16"]
    assert spice.temperatures_used(parts["lo_c48"]) == [-40.0]


@pytest.mark.parametrize("marks", [["lo_c16"], ["lo_c48", "lo_c16"], ["lo_c16", "lo_c16", "lo_c48"], []])
def test_split_cases_missing_swapped_or_repeated_fails(marks):
    output = "\n".join(f"case = {m}\nidd_op = 0.0013" for m in marks)
    with pytest.raises(spice.SpiceError):
        filterbench.split_cases(output, ["lo_c16", "lo_c48"])


def test_case_control_sets_every_source():
    lines = filterbench._case_control(filterbench.Case("hi_c37", 37, True, -40.0), 1.71, 1e4, 3e8, 40)
    # 37 = 100101: T5, T2 and T0 at the rail
    for name, level in (("vt5", 1.71), ("vt4", 0), ("vt3", 0), ("vt2", 1.71), ("vt1", 0), ("vt0", 1.71)):
        assert f"alter {name} dc = {level}" in lines
    assert "alter vdd dc = 1.71" in lines and "alter vrange dc = 1.71" in lines
    assert "option temp = -40.0" in lines
    assert lines[0] == 'echo "case = hi_c37"'
    assert lines.index("op") < lines.index("ac dec 40 10000.0 300000000.0")
    low = filterbench._case_control(filterbench.Case("lo_c0", 0, False, 85.0), 1.89, 1e4, 3e8, 40,
                                    check_op=False)
    assert "alter vrange dc = 0" in low and "alter vt5 dc = 0" in low
    assert "op" not in low and any(line.startswith("ac dec") for line in low)


def test_check_passes_refuses_a_filter_with_no_gain():
    freq = np.geomspace(1e4, 3e8, 50)
    filterbench._check_passes(freq, np.full(50, -0.93 + 0.01j), "lo_c16")
    for bad in (np.full(50, 1e-4 + 0j), np.full(50, np.nan + 0j)):
        with pytest.raises(spice.SpiceError):
            filterbench._check_passes(freq, bad, "lo_c16")
    with pytest.raises(spice.SpiceError):
        filterbench._check_passes(freq[:0], np.zeros(0, complex), "lo_c16")


def test_ac_responses_refuses_no_case_and_a_repeated_tag():
    setup = types.SimpleNamespace(vdd=1.8)
    with pytest.raises(spice.SpiceError):
        filterbench.ac_responses(setup, [])
    case = filterbench.Case("lo_c16", 16, False, 27.0)
    with pytest.raises(spice.SpiceError):
        filterbench.ac_responses(setup, [case, case])


def fake_responses(calls):
    def responses(setup, cases, name=None):
        calls.append([c.code for c in cases])
        out = {}
        for c in cases:
            freq = np.geomspace(1e4, 3e8, 300)
            w0 = 2 * np.pi * 2e6 * ((19 + c.code) / 51) ** 0.75
            s = 2j * np.pi * freq
            out[c.tag] = (freq, -0.93 / ((s / w0) ** 2 + s / (w0 * 0.707) + 1))
        return out
    return responses


def test_low_range_batches_the_trim_codes_then_a_code_with_its_neighbours(monkeypatch):
    calls = []
    monkeypatch.setattr(filterbench, "ac_responses", fake_responses(calls))
    low = trim.LowRange(types.SimpleNamespace(vdd=1.8))
    result = trim.production_trim(low)
    assert calls[0] == [16, 48]
    assert calls[1] == [result.code - 1, result.code, result.code + 1]
    assert len(calls) == 2
    assert low.q(result.code) == pytest.approx(0.707, rel=1e-3)
    assert abs(result.code - 32) <= 1


def test_low_range_stays_inside_the_codes(monkeypatch):
    calls = []
    monkeypatch.setattr(filterbench, "ac_responses", fake_responses(calls))
    low = trim.LowRange(types.SimpleNamespace(vdd=1.8))
    low(63)
    low(0)
    assert calls == [[62, 63], [0, 1]]

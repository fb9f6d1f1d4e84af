import numpy as np
import pytest

from sikquad import filterbench, measure, trim_supply
from sikquad.design import N0
from support import figures


def test_supply_errors_known_values():
    errors = trim_supply.supply_errors({1.80: 2.0e6, 1.71: 1.9e6, 1.89: 2.1e6})
    assert errors[1.71] == pytest.approx(-5.0)
    assert errors[1.89] == pytest.approx(5.0)


def test_supply_errors_sign_follows_the_end_not_the_order():
    # the low end above and the high end below the nominal value, given in the other order
    errors = trim_supply.supply_errors({1.89: 1.98e6, 1.71: 2.03e6, 1.80: 2.0e6})
    assert errors[1.71] == pytest.approx(1.5)
    assert errors[1.89] == pytest.approx(-1.0)
    assert list(errors) == [1.71, 1.89]


def test_supply_errors_against_the_nominal_value_not_the_target():
    # a part 10% off its target still reads 0% where the supply does not move it
    errors = trim_supply.supply_errors({1.80: 2.2e6, 1.71: 2.2e6, 1.89: 2.2e6})
    assert errors == {1.71: pytest.approx(0.0), 1.89: pytest.approx(0.0)}


@pytest.mark.parametrize("table", [
    {1.71: 1.9e6, 1.89: 2.1e6},                 # nominal missing
    {1.80: 2.0e6, 1.71: 1.9e6},                 # an end missing
    {1.80: 2.0e6, 1.71: float("nan"), 1.89: 2.1e6},
    {1.80: 0.0, 1.71: 1.9e6, 1.89: 2.1e6},
    {1.80: 2.0e6, 1.71: -1.9e6, 1.89: 2.1e6},
])
def test_supply_errors_missing_or_garbled_fail(table):
    with pytest.raises(measure.MeasureError):
        trim_supply.supply_errors(table)


def test_bench_holds_the_code_trimmed_at_1v80(monkeypatch, capsys):
    # ideal pairs whose f0 moves +1% a 0.1 V of supply in the low range and -2% in the high range,
    # and not with the code's temperature; the high range 4 f_lo
    calls = []

    def responses(setup, cases, name=None):
        calls.append([(c.code, c.high_range, c.vdd) for c in cases])
        out = {}
        for c in cases:
            vdd = setup.vdd if c.vdd is None else c.vdd
            slope = -0.2 if c.high_range else 0.1
            f0 = 2.0e6 * ((N0 + c.code) / (N0 + 32)) ** 0.75 * (4 if c.high_range else 1)
            f0 *= 1 + slope * (vdd - 1.80)
            freq = np.geomspace(1e4, 3e8, 400)
            s = 1j * freq / f0
            out[c.tag] = (freq, -0.93 / (s * s + s / 0.707 + 1))
        return out

    monkeypatch.setattr(filterbench, "ac_responses", responses)
    monkeypatch.setattr(filterbench.Setup, "from_environment",
                        classmethod(lambda cls: filterbench.Setup("h", "n", None, 1.80, 27.0)))
    assert trim_supply.main() == 0
    found = figures(capsys)
    assert found["f0_supply_lo_171_pct"][0] == pytest.approx(-0.9, abs=0.05)
    assert found["f0_supply_lo_189_pct"][0] == pytest.approx(0.9, abs=0.05)
    assert found["f0_supply_hi_171_pct"][0] == pytest.approx(1.8, abs=0.05)
    assert found["f0_supply_hi_189_pct"][0] == pytest.approx(-1.8, abs=0.05)
    assert len(found["f0_supply_err_pct"]) == 4
    code = int(found["code"][0])
    # the trim at 1.80 V (both ranges), then the supply ends at the code
    assert all(vdd is None for batch in calls[:2] for _, _, vdd in batch)
    assert calls[2] == [(code, False, 1.71), (code, False, 1.89), (code, True, 1.71), (code, True, 1.89)]

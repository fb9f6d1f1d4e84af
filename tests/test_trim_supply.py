import pytest

from sikquad import measure, trim_supply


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

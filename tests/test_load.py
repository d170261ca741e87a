import math

import pytest

from measure.load import current_per_volt


def test_known_line():
    vin = [0.0, 0.25, 0.5, 0.75, 1.0]
    current = [4.7 * (1.0 - v) + 0.1 for v in vin]
    slope, intercept = current_per_volt(1.0, vin, current)
    assert slope == pytest.approx(4.7, abs=1e-9)
    assert intercept == pytest.approx(0.1, abs=1e-9)


def test_sign_follows_headroom():
    # current rising with the input is a negative slope against VREF - VIN
    slope, _ = current_per_volt(1.0, [0.2, 0.8], [1.0, 4.0])
    assert slope == pytest.approx(-5.0)


def test_reference_moves_intercept_only():
    vin = [0.1, 0.9]
    current = [2.0, 0.4]
    slope_one, intercept_one = current_per_volt(1.0, vin, current)
    slope_two, intercept_two = current_per_volt(2.0, vin, current)
    assert slope_one == pytest.approx(slope_two)
    assert intercept_two == pytest.approx(intercept_one - slope_one)


@pytest.mark.parametrize("vin, current", [
    ([0.5, 0.5], [1.0, 2.0]),
    ([0.1, 0.2], [1.0]),
    ([], []),
    ([0.1, math.nan], [1.0, 2.0]),
    ([0.1, 0.2], [1.0, math.inf]),
])
def test_bad_input_fails(vin, current):
    with pytest.raises(ValueError):
        current_per_volt(1.0, vin, current)

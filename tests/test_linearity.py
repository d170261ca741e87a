import numpy as np
import pytest

from measure.linearity import endpoint_fit, ideal_code

VREF = 1.0
POINTS = np.array([-0.985, -0.7, -0.4, -0.1, 0.15, 0.45, 0.75, 0.985])


def ideal_codes(vin):
    return np.round(ideal_code(vin, VREF))


def test_ideal_converter_fits_within_quantisation():
    fit = endpoint_fit(POINTS, ideal_codes(POINTS))
    assert fit.gain == pytest.approx(496.0, rel=2e-3)
    assert fit.offset == pytest.approx(512.0, abs=0.6)
    assert fit.gain_error(VREF) == pytest.approx(-0.031, abs=0.002)
    assert fit.max_error <= 1.0


def test_known_bow_is_read_in_full_with_its_sign():
    codes = ideal_codes(POINTS)
    codes[3] += 3
    fit = endpoint_fit(POINTS, codes)
    assert fit.errors[3] == pytest.approx(3.0, abs=1.0)
    assert fit.errors[3] > 0
    assert fit.max_error == pytest.approx(3.0, abs=1.0)

    codes = ideal_codes(POINTS)
    codes[5] -= 4
    fit = endpoint_fit(POINTS, codes)
    assert fit.errors[5] < -3.0


def test_gain_and_offset_errors():
    codes = np.round(0.97 * 496 * POINTS + 520)
    fit = endpoint_fit(POINTS, codes)
    assert fit.gain_error(VREF) == pytest.approx(0.97 * 496 / 512 - 1, abs=0.003)
    assert fit.offset_error() == pytest.approx(8.0, abs=0.6)
    assert fit.max_error <= 1.0


def test_end_points_found_in_any_order():
    codes = ideal_codes(POINTS)
    codes[2] += 3
    forward = endpoint_fit(POINTS, codes)
    backward = endpoint_fit(POINTS[::-1], codes[::-1])
    assert backward.gain == pytest.approx(forward.gain)
    assert backward.max_error == pytest.approx(forward.max_error)
    assert backward.errors[::-1] == pytest.approx(forward.errors)


@pytest.mark.parametrize("bumps", [(3, -1), (-1, 3), (-3, 1), (1, -3)])
def test_worst_point_in_both_orders(bumps):
    codes = ideal_codes(POINTS)
    codes[2] += bumps[0]
    codes[5] += bumps[1]
    fit = endpoint_fit(POINTS, codes)
    assert fit.max_error == pytest.approx(3.0, abs=1.0)
    assert fit.max_error > 2.0


@pytest.mark.parametrize(
    "vin, codes",
    [
        (POINTS, ideal_codes(POINTS)[:-1]),
        (POINTS[:2], ideal_codes(POINTS[:2])),
        (POINTS, np.where(POINTS > 0.5, np.nan, ideal_codes(POINTS))),
        (POINTS, ideal_codes(POINTS) + 0.5),
        (POINTS, np.append(ideal_codes(POINTS[:-1]), 1024)),
        (np.zeros(8), ideal_codes(POINTS)),
    ],
)
def test_garbled_input_fails(vin, codes):
    with pytest.raises(ValueError):
        endpoint_fit(vin, codes)


from measure.linearity import check_conversions  # noqa: E402

DONE = np.ones(len(POINTS))


def test_working_converter_passes_the_sanity_check():
    fit = check_conversions(POINTS, ideal_codes(POINTS), VREF, DONE)
    assert fit.max_error <= 1.0


def test_constant_codes_fail():
    with pytest.raises(ValueError, match="rise"):
        check_conversions(POINTS, np.full(len(POINTS), 512.0), VREF, DONE)
    with pytest.raises(ValueError, match="rise"):
        check_conversions(POINTS, np.zeros(len(POINTS)), VREF, DONE)


def test_falling_codes_fail():
    with pytest.raises(ValueError, match="rise"):
        check_conversions(POINTS, ideal_codes(-POINTS), VREF, DONE)


def test_gain_outside_ten_percent_fails_both_ways():
    # half the input range, so that twice the gain still fits in 10 bits
    vin = POINTS / 2
    for scale in (0.5, 0.88, 1.12, 2.0):
        codes = np.round(scale * 496 * vin + 512)
        with pytest.raises(ValueError, match="gain"):
            check_conversions(vin, codes, VREF, DONE)
    for scale in (0.92, 1.08):
        codes = np.round(scale * 496 * vin + 512)
        check_conversions(vin, codes, VREF, DONE)


def test_gain_is_judged_against_the_reference():
    codes = ideal_codes(POINTS)
    with pytest.raises(ValueError, match="gain"):
        check_conversions(POINTS, codes, 2 * VREF, DONE)


def test_missing_strobe_fails():
    done = DONE.copy()
    done[5] = 0
    with pytest.raises(ValueError, match=r"\[5\]"):
        check_conversions(POINTS, ideal_codes(POINTS), VREF, done)
    with pytest.raises(ValueError):
        check_conversions(POINTS, ideal_codes(POINTS), VREF, DONE[:7])

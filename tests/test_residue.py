import math

import pytest

from measure.residue import (
    Conversion,
    check_window,
    final_code,
    fine_code,
    first_code,
    resolve,
    step_from_residues,
    trial_code,
    wake_error,
)

VREF = 1.0
K = 1.0009765625  # 1025 / 1024
STEP = 1.95e-3  # V of top-node difference per output LSB


def convert(code_in, k=K, step=STEP, wrong_bit=None):
    """An ideal converter: its decisions and both residues for an input of code_in.

    wrong_bit names a decision that is stored inverted, as a comparator that
    has not settled or a logic fault would leave it.
    """
    bits = 0
    for bit in range(10, -1, -1):
        trial = bits | (1 << bit)
        msb, lsb = trial >> 6, trial & 63
        if (plate_code(msb, lsb, k) <= code_in) != (bit == wrong_bit):
            bits = trial
    msb, lsb = bits >> 6, bits & 63
    first = step * (first_code(msb) - code_in)
    last = step * (trial_code(msb, lsb, k) - code_in)
    return msb, lsb, first, last


def plate_code(msb, lsb, k):
    return 32 * (msb + k * lsb / 64)


def figures_for(code_in, name="a", wrong_bit=None, **changes):
    msb, lsb, first, last = convert(code_in, wrong_bit=wrong_bit)
    figures = {
        f"valid_{name}": 1.0,
        f"code_{name}": float(round(plate_code(msb, lsb, K))),
        f"msb_{name}": float(msb),
        f"lsb_{name}": float(lsb),
        f"residue_first_{name}": first,
        f"residue_last_{name}": last,
    }
    figures.update({f"{key}_{name}": value for key, value in changes.items()})
    return figures


def vin_of(code):
    return (code - 512) * VREF / 496


@pytest.mark.parametrize("code_in", [512.0, 512.3, 667.62, 401.9, 17.45, 1000.8])
def test_known_input_is_recovered(code_in):
    msb, lsb, first, last = convert(code_in)
    step = step_from_residues(msb, lsb, K, first, last)
    assert step == pytest.approx(STEP, rel=1e-9)
    assert fine_code(msb, lsb, K, last, step) == pytest.approx(code_in, abs=1e-6)


def test_residue_is_weighed_in_output_lsb_with_its_sign():
    # plates 0.4 LSB above the input: the input lies 0.4 LSB below the trial code
    assert fine_code(20, 45, K, 0.4 * STEP, STEP) == pytest.approx(trial_code(20, 45, K) - 0.4, abs=1e-9)
    assert fine_code(20, 45, K, -0.4 * STEP, STEP) == pytest.approx(trial_code(20, 45, K) + 0.4, abs=1e-9)
    # a step twice too large halves the residue's weight, which is visible at a tenth of an LSB
    assert fine_code(20, 45, K, 0.4 * STEP, 2 * STEP) != pytest.approx(trial_code(20, 45, K) - 0.4, abs=0.1)


def test_trial_code_counts_the_last_bit_as_set_and_weighs_lsb_by_k():
    assert trial_code(16, 0, 1.0) == pytest.approx(512.5)
    assert trial_code(16, 1, 1.0) == pytest.approx(512.5)
    assert trial_code(0, 62, 1.0) == pytest.approx(31.5)
    assert trial_code(1, 0, 1.0) - trial_code(0, 0, 1.0) == pytest.approx(32.0)
    assert trial_code(0, 63, 1.02) == pytest.approx(32 * 1.02 * 63 / 64)


def test_first_code_follows_the_first_decision():
    assert first_code(31) == 768
    assert first_code(16) == 768
    assert first_code(15) == 256
    assert first_code(0) == 256


def test_residues_of_swapped_sign_fail():
    msb, lsb, first, last = convert(667.62)
    with pytest.raises(ValueError, match="positive"):
        step_from_residues(msb, lsb, K, -first, -last)


def test_residues_too_close_fail():
    # an input right at the first trial leaves the two residues within 32 LSB of each other
    msb, lsb, first, last = convert(770.0)
    with pytest.raises(ValueError, match="apart"):
        step_from_residues(msb, lsb, K, first, last)


@pytest.mark.parametrize(
    "msb, lsb, k, residue, step",
    [
        (20.5, 45, K, 0.0, STEP),
        (32, 45, K, 0.0, STEP),
        (-1, 45, K, 0.0, STEP),
        (20, 64, K, 0.0, STEP),
        (20, 45, 2.0, 0.0, STEP),
        (20, 45, K, math.nan, STEP),
        (20, 45, K, 0.0, 0.0),
        (20, 45, K, 0.0, -STEP),
        (20, 45, K, "0.1", STEP),
        (20, 45, K, None, STEP),
        (True, 45, K, 0.0, STEP),
    ],
)
def test_garbled_input_fails(msb, lsb, k, residue, step):
    with pytest.raises(ValueError):
        fine_code(msb, lsb, k, residue, step)


def test_window_holds_the_designed_transfer():
    assert check_window("code", 667.0, 0.3137, VREF) == pytest.approx(667.0 - (496 * 0.3137 + 512))
    check_window("code", 512.0 + 19.5, 0.0, VREF)
    check_window("code", 512.0 - 19.5, 0.0, VREF)
    for code in (512.0 + 20.5, 512.0 - 20.5, 0.0, 1023.0):
        with pytest.raises(ValueError, match="outside"):
            check_window("code", code, 0.0, VREF)
    with pytest.raises(ValueError):
        check_window("code", math.nan, 0.0, VREF)


@pytest.mark.parametrize("code_in", [512.3, 667.62])
def test_resolve_gives_the_input_to_a_tenth_of_an_lsb(code_in):
    conversion = resolve(figures_for(code_in), "a", K, vin_of(code_in), VREF)
    assert conversion.fine == pytest.approx(code_in, abs=1e-6)
    assert conversion.step == pytest.approx(STEP, rel=1e-9)
    assert abs(conversion.code - code_in) <= 1


def test_resolve_fails_without_a_valid_strobe():
    with pytest.raises(ValueError, match="valid"):
        resolve(figures_for(667.62, valid=0.0), "a", K, vin_of(667.62), VREF)


def test_resolve_fails_on_a_stuck_converter():
    # a comparator stuck at either level leaves every bit at one value
    for bits in (0, 2047):
        figures = figures_for(512.3, code=float(0 if bits == 0 else 1023), msb=float(bits >> 6), lsb=float(bits & 63))
        with pytest.raises(ValueError):
            resolve(figures, "a", K, vin_of(512.3), VREF)


def test_resolve_fails_on_a_missing_figure():
    figures = figures_for(667.62)
    del figures["residue_last_a"]
    with pytest.raises(KeyError):
        resolve(figures, "a", K, vin_of(667.62), VREF)


# wrong early decisions

CODE_IN = 667.62  # 0.3137 V differential


def resolved(code_in, wrong_bit=None):
    return resolve(figures_for(code_in, wrong_bit=wrong_bit), "a", K, vin_of(code_in), VREF)


def test_a_wrong_decision_is_cancelled_by_its_own_residue():
    # this is why the fine code alone cannot judge a conversion
    right, wrong = resolved(CODE_IN), resolved(CODE_IN, wrong_bit=5)
    assert right.code == 668
    assert wrong.code == 656
    assert wrong.fine == pytest.approx(right.fine, abs=1e-6)


def test_a_right_conversion_converges():
    for code_in in (512.3, CODE_IN, 401.9, 17.45, 1000.8):
        conversion = resolved(code_in)
        assert conversion.converged
        assert -K / 2 < conversion.after <= 1e-9


@pytest.mark.parametrize("wrong_bit", [6, 5, 4, 2])
def test_a_wrong_early_decision_does_not_converge(wrong_bit):
    conversion = resolved(CODE_IN, wrong_bit=wrong_bit)
    assert not conversion.converged
    assert abs(conversion.after) > K / 2


@pytest.mark.parametrize("wrong_bit", [6, 5, 4, 2])
def test_a_wrong_early_decision_fails_the_wakeup_error(wrong_bit):
    settled, wake = resolved(CODE_IN), resolved(CODE_IN, wrong_bit=wrong_bit)
    assert abs(wake.fine - settled.fine) < 0.01
    assert wake_error(wake, settled) > 1


def test_a_late_wrong_decision_that_the_shortfall_absorbs_still_converges():
    conversion = resolved(CODE_IN, wrong_bit=3)
    assert conversion.converged
    assert conversion.code == 668


def test_final_code_weighs_the_lsb_array_by_k():
    assert final_code(20, 0, K) == 640
    assert final_code(20, 63, 1.0) == pytest.approx(640 + 31.5)
    assert final_code(20, 32, 0.99) - final_code(20, 0, 0.99) == pytest.approx(16 * 0.99)


def test_the_wakeup_error_is_the_fine_difference_when_both_converge():
    settled, wake = resolved(CODE_IN), resolved(CODE_IN - 0.3)
    assert wake_error(wake, settled) == pytest.approx(0.3, abs=1e-6)
    assert wake_error(settled, wake) == pytest.approx(0.3, abs=1e-6)


def test_a_code_two_away_counts_as_its_whole_error():
    settled = Conversion(code=668.0, fine=667.6, step=STEP, after=-0.2, converged=True)
    wake = Conversion(code=670.0, fine=667.7, step=STEP, after=-0.1, converged=True)
    assert wake_error(wake, settled) == pytest.approx(2.4)


def test_an_unconverged_wakeup_counts_as_its_code_error():
    settled = Conversion(code=668.0, fine=667.6, step=STEP, after=-0.2, converged=True)
    wake = Conversion(code=656.0, fine=667.6, step=STEP, after=-11.6, converged=False)
    assert wake_error(wake, settled) == pytest.approx(11.6)


def test_an_unconverged_settled_conversion_fails():
    settled = Conversion(code=656.0, fine=667.6, step=STEP, after=-11.6, converged=False)
    wake = Conversion(code=668.0, fine=667.6, step=STEP, after=-0.2, converged=True)
    with pytest.raises(ValueError, match="settled"):
        wake_error(wake, settled)

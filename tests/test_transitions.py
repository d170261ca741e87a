import numpy as np
import pytest

from measure.transitions import (
    CODES,
    code_transitions,
    corrected_code,
    linearity,
    node_thresholds,
    raw_intervals,
    threshold_slope,
)

STEP = 2e-3
GAIN = 0.3


def sar(inputs, weights, offset=0.0):
    """A binary SAR with bit weights in volts; returns raw codes and residues."""
    raws, residues = [], []
    for value in inputs:
        level, raw, row = offset, 0, []
        for decision, weight in enumerate(weights):
            threshold = level + weight
            row.append(GAIN * (threshold - value))
            bit = int(value >= threshold)
            raw = 2 * raw + bit
            level += bit * weight
        raws.append(raw)
        residues.append(row)
    return np.array(raws), np.array(residues)


def ten_bit_weights(msb_error=0.0):
    """Eleven decisions with the last one a half step, so that raw // 2 is a plain 10-bit code."""
    weights = [STEP * 2 ** (9 - k) for k in range(10)] + [STEP / 2]
    weights[0] += msb_error
    return weights


def transitions_of(weights, points=1200):
    low, high = -0.1 * STEP, 1025 * STEP
    inputs = np.linspace(low, high, points)
    raws, residues = sar(inputs, weights)
    gain = threshold_slope(inputs, residues[:, 0])
    thresholds, spread = node_thresholds(inputs, raws, residues, gain)
    for _ in range(8):
        _, unknown = raw_intervals(thresholds, low, high)
        if not unknown:
            break
        more = [(start + end) / 2 for _, start, end in unknown]
        raws, residues = sar(more, weights)
        found, _ = node_thresholds(more, raws, residues, gain)
        thresholds.update(found)
    intervals, unknown = raw_intervals(thresholds, low, high)
    assert not unknown
    assert spread < 1e-12
    return code_transitions(intervals, lambda raw: raw // 2)


def test_ideal_sar_has_exact_transitions():
    transitions = transitions_of(ten_bit_weights())
    assert transitions == pytest.approx(STEP * np.arange(1, CODES), abs=1e-12)
    result = linearity(transitions)
    assert result.worst_dnl < 1e-9
    assert result.worst_inl < 1e-9


@pytest.mark.parametrize("error, sign", [(0.5 * STEP, 1), (-0.5 * STEP, -1)])
def test_msb_weight_error_shows_at_midcode_with_its_sign(error, sign):
    # A heavier MSB moves every code from 512 up, so code 511 widens.
    result = linearity(transitions_of(ten_bit_weights(error)))
    assert np.argmax(np.abs(result.dnl)) == 510
    assert result.dnl[510] == pytest.approx(sign * 0.5, abs=0.01)
    assert result.worst_dnl == pytest.approx(0.5, abs=0.01)


def test_gain_alone_leaves_no_dnl():
    transitions = 1.7 * STEP * np.arange(1, CODES) + 0.3
    result = linearity(transitions)
    assert result.worst_dnl < 1e-9
    assert result.worst_inl < 1e-9


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_dnl_and_inl_in_both_orders(order):
    transitions = STEP * np.arange(1, CODES, dtype=float)
    wide, narrow = (300, 700) if order == (0, 1) else (700, 300)
    transitions[wide:] += 0.6 * STEP
    transitions[narrow:] -= 0.9 * STEP
    result = linearity(transitions)
    assert result.worst_dnl == pytest.approx(0.9, abs=0.01)
    assert result.worst_inl > 0.5


def test_missing_code_reads_minus_one():
    transitions = STEP * np.arange(1, CODES, dtype=float)
    transitions[400] = transitions[399]
    transitions[401:] -= STEP
    result = linearity(transitions)
    assert result.dnl[399] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("count", [1022, 1024])
def test_wrong_number_of_transitions_fails(count):
    with pytest.raises(ValueError):
        linearity(STEP * np.arange(1, count + 1))


def test_garbled_transitions_fail():
    transitions = STEP * np.arange(1, CODES, dtype=float)
    transitions[5] = np.nan
    with pytest.raises(ValueError):
        linearity(transitions)
    transitions = STEP * np.arange(1, CODES, dtype=float)
    transitions[5], transitions[6] = transitions[6], transitions[5]
    with pytest.raises(ValueError):
        linearity(transitions)


def test_slope_must_fall_on_one_line():
    inputs = np.linspace(0, 1, 10)
    with pytest.raises(ValueError):
        threshold_slope(inputs, GAIN * inputs)
    with pytest.raises(ValueError):
        threshold_slope(inputs, -GAIN * inputs**2)
    assert threshold_slope(inputs, GAIN * (0.5 - inputs)) == pytest.approx(GAIN)


def test_residue_that_disagrees_with_its_bit_fails():
    inputs = np.array([0.3, 0.9]) * 1024 * STEP
    raws, residues = sar(inputs, ten_bit_weights())
    residues[0, 4] = -residues[0, 4]
    with pytest.raises(ValueError):
        node_thresholds(inputs, raws, residues, GAIN)
    with pytest.raises(ValueError):
        node_thresholds(inputs, raws, residues[:, :10], GAIN)


def test_codes_that_never_reach_the_top_fail():
    intervals = [(0, -1.0, 0.0), (1, 0.0, 1.0)]
    with pytest.raises(ValueError):
        code_transitions(intervals, lambda raw: raw)


def test_logic_correction():
    assert corrected_code(16 << 6, 1035) == 512
    assert corrected_code((16 << 6) | 63, 1024) == 512 + 32
    assert corrected_code((16 << 6) | 1, 1024) == 513
    assert corrected_code((31 << 6) | 63, 1035) == 1023
    assert corrected_code(5 << 6 | 20, 1035) == round(32 * (5 + 1035 / 1024 * 20 / 64) - 1e-9)

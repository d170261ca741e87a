import math

import pytest

from measure.array import LSB_UNITS, MSB_UNITS, Side, settling_tau, two_node_side


def responses(weights, link, top_parasitic, lsb_parasitic):
    msb = sum(MSB_UNITS[group] * weights[group] for group in MSB_UNITS)
    lsb = sum(LSB_UNITS[group] * weights[group] for group in LSB_UNITS)
    top_total = msb + link + top_parasitic
    lsb_total = lsb + link + lsb_parasitic
    determinant = top_total * lsb_total - link**2
    top, node = {}, {}
    for group, units in MSB_UNITS.items():
        capacitance = units * weights[group]
        top[group] = capacitance * lsb_total / determinant
        node[group] = capacitance * link / determinant
    for group, units in LSB_UNITS.items():
        capacitance = units * weights[group]
        top[group] = capacitance * link / determinant
        node[group] = capacitance * top_total / determinant
    return top, node


def exact_weights():
    return {group: 1.0 for group in list(MSB_UNITS) + list(LSB_UNITS)}


def test_known_array_is_recovered():
    weights = exact_weights()
    weights["8"] = 1.002
    weights["l32"] = 1.004
    side = two_node_side(*responses(weights, 1.03, 0.6, 0.2))
    assert side.link == pytest.approx(1.03, rel=1e-9)
    assert side.top_parasitic == pytest.approx(0.6, rel=1e-9)
    assert side.lsb_parasitic == pytest.approx(0.2, rel=1e-9)
    assert side.unit_weights["8"] == pytest.approx(1.002, rel=1e-9)
    assert side.unit_weights["l32"] == pytest.approx(1.004, rel=1e-9)


@pytest.mark.parametrize("c, p", [(0.03, 0.2), (0.0, 0.45)])
def test_k_follows_the_bridge_formula(c, p):
    side = Side(unit_weights=exact_weights(), link=1.0 + c, top_parasitic=0.5, lsb_parasitic=p)
    assert side.k() == pytest.approx(64 * (1 + c) / (64 + c + p), rel=1e-12)


def test_missing_or_bad_response_fails():
    top, node = responses(exact_weights(), 1.0, 0.5, 0.2)
    del top["l4"]
    with pytest.raises(ValueError):
        two_node_side(top, node)
    top, node = responses(exact_weights(), 1.0, 0.5, 0.2)
    node["16"] = float("nan")
    with pytest.raises(ValueError):
        two_node_side(top, node)
    top, node = responses(exact_weights(), 1.0, 0.5, 0.2)
    top["2"] = -top["2"]
    with pytest.raises(ValueError):
        two_node_side(top, node)


TIMES = [k * 0.5e-9 for k in range(2, 29)]
WINDOW = 31.25e-9


def samples(before, settled, tau, delay):
    """A step that starts `delay` after the edge, read to six digits as ngspice echoes it."""
    result = []
    for time in TIMES:
        value = before if time < delay else settled + (before - settled) * math.exp(-(time - delay) / tau)
        result.append((time, float(f"{value:.6g}")))
    return result


@pytest.mark.parametrize("before, settled", [(0.0, -0.49), (0.0, 0.49), (-0.49, 0.0)])
def test_settling_tau_either_way(before, settled):
    tau, delay = 1.5e-9, 1.2e-9
    result = settling_tau(before, samples(before, settled, tau, delay), settled, WINDOW)
    # a single exponential from the edge that leaves the same error, delay included
    assert result == pytest.approx(tau * WINDOW / (WINDOW - delay), rel=0.03)


def test_slower_plate_gives_larger_tau():
    fast = settling_tau(0.0, samples(0.0, 0.49, 0.8e-9, 1e-9), 0.49, WINDOW)
    slow = settling_tau(0.0, samples(0.0, 0.49, 1.6e-9, 1e-9), 0.49, WINDOW)
    assert slow == pytest.approx(2 * fast, rel=0.08)


def test_early_overshoot_is_allowed():
    ringing = samples(0.0, 0.49, 1.0e-9, 3e-9)
    ringing[1] = (ringing[1][0], 0.6)
    ringing[2] = (ringing[2][0], 0.55)
    assert settling_tau(0.0, ringing, 0.49, WINDOW) == pytest.approx(1.0e-9 * WINDOW / (WINDOW - 3e-9), rel=0.03)


def test_settling_without_a_step_or_moving_away_fails():
    flat = [(time, 0.1) for time in TIMES]
    with pytest.raises(ValueError):
        settling_tau(0.1, flat, 0.1, WINDOW)
    rising = [(time, 0.1 - 0.01 * index / len(TIMES)) for index, time in enumerate(TIMES)]
    with pytest.raises(ValueError):
        settling_tau(0.0, rising, 0.1, WINDOW)
    late_overshoot = samples(0.0, 0.49, 1.0e-9, 1e-9)
    late_overshoot[-1] = (late_overshoot[-1][0], 0.5)
    with pytest.raises(ValueError):
        settling_tau(0.0, late_overshoot, 0.49, WINDOW)
    unsettled = samples(0.0, 0.49, 4.0e-9, 1e-9)
    with pytest.raises(ValueError):
        settling_tau(0.0, unsettled, 0.49, WINDOW)
    garbled = samples(0.0, 0.49, 1.0e-9, 1e-9)
    garbled[3] = (garbled[3][0], float("nan"))
    with pytest.raises(ValueError):
        settling_tau(0.0, garbled, 0.49, WINDOW)

"""Two-node model of one side of the split array, from its measured node responses."""

import math
from dataclasses import dataclass

MSB_UNITS = {"16": 16, "8": 8, "4": 4, "2": 2, "1": 1}
LSB_UNITS = {"l32": 32, "l16": 16, "l8": 8, "l4": 4, "l2": 2, "l1": 1}


@dataclass
class Side:
    unit_weights: dict  # group -> capacitance of one of its units, in units of the 16-unit group's
    link: float  # bridge plus coupling c
    top_parasitic: float
    lsb_parasitic: float  # p

    def k(self):
        """64 times one LSB-array unit's weight against one MSB unit, as the k testbench drives them."""
        msb = sum(MSB_UNITS[group] * self.unit_weights[group] for group in MSB_UNITS)
        lsb = sum(LSB_UNITS[group] * self.unit_weights[group] for group in LSB_UNITS)
        top = msb + self.link + self.top_parasitic
        node = lsb + self.link + self.lsb_parasitic
        determinant = top * node - self.link**2
        msb_step = msb * node / determinant
        lsb_step = lsb * self.link / determinant
        return 64.0 * (lsb_step / 63) / (msb_step / 31)


def two_node_side(top, lsb):
    """Solve the side's capacitances from unit AC drives of each plate group.

    top[group] and lsb[group] are the top node's and the LSB node's responses
    to one volt on that group's plates. With X the bridge plus c, Ct and p the
    nodes' capacitance to ground and A11, A22 each node's total:
      MSB group i: T = Ci A22 / det, L = Ci X / det
      LSB group j: T = Dj X / det, L = Dj A11 / det
    The 16-unit group sets the scale, 16 units exactly.
    """
    groups = list(MSB_UNITS) + list(LSB_UNITS)
    for name, responses in (("top", top), ("lsb", lsb)):
        for group in groups:
            value = responses.get(group)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} response to group {group} must be a positive number, not {value!r}")

    to_lsb = lsb["16"] / top["16"]  # X / A22
    to_top = top["l32"] / lsb["l32"]  # X / A11
    if not (0 < to_lsb * to_top < 1):
        raise ValueError("the responses do not fit two coupled nodes")
    top_total = (16.0 / top["16"]) / (1.0 - to_lsb * to_top)
    link = to_top * top_total
    lsb_total = link / to_lsb
    determinant = top_total * lsb_total - link**2

    weights = {group: 16.0 * top[group] / top["16"] / MSB_UNITS[group] for group in MSB_UNITS}
    weights.update({group: top[group] * determinant / link / LSB_UNITS[group] for group in LSB_UNITS})
    msb = sum(MSB_UNITS[group] * weights[group] for group in MSB_UNITS)
    lsb_caps = sum(LSB_UNITS[group] * weights[group] for group in LSB_UNITS)
    return Side(
        unit_weights=weights,
        link=link,
        top_parasitic=top_total - msb - link,
        lsb_parasitic=lsb_total - lsb_caps - link,
    )


RESOLVED = 1e-3  # smallest settling error, of the step, taken as resolved by the transient


def settling_tau(before, samples, settled, window):
    """Time constant of a pure exponential that leaves the same error `window` after the step.

    samples are (time after the step, value) pairs. The error left at the
    comparator edge is far below what a transient resolves, so it is
    extrapolated from the last two samples whose error is still above
    RESOLVED. Those must fall towards the final value; an overshoot before
    them (the 16-unit plate falls before the 8-unit plate rises) is allowed.
    """
    step = settled - before
    values = [before, settled] + [value for _, value in samples]
    if not all(math.isfinite(value) for value in values) or abs(step) < 1e-3:
        raise ValueError("no step to settle")
    errors = [(time, (settled - value) / step) for time, value in sorted(samples)]
    if abs(errors[-1][1]) >= RESOLVED:
        raise ValueError(f"the node has not settled {errors[-1][0] * 1e9:.1f} ns after the step (error {errors[-1][1]:.3g})")
    # the tail: from the last sample outside the resolved band, every later one inside and falling
    outside = [index for index, (_, error) in enumerate(errors) if abs(error) >= RESOLVED]
    if len(outside) < 2 or errors[outside[-1]][1] < 0 or outside[-1] != outside[-2] + 1:
        raise ValueError("no resolved exponential tail: " + ", ".join(f"{error:.3g}" for _, error in errors))
    (time_early, error_early), (time_late, error_late) = errors[outside[-2]], errors[outside[-1]]
    if not 0 < error_late < error_early:
        raise ValueError(f"the settling error does not fall, {error_early:.3g} then {error_late:.3g}")
    local = (time_late - time_early) / math.log(error_early / error_late)
    error = error_late * math.exp(-(window - time_late) / local)
    return window / math.log(1.0 / error)

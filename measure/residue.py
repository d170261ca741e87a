"""Conversions resolved to a fraction of an LSB from the top-node residue."""

import math
from dataclasses import dataclass

from measure.linearity import ideal_code

# One MSB unit of the array is 32 output LSB, and one LSB-array unit K/64 of an MSB unit.
LSB_PER_UNIT = 32
MSB_CODES = 32
LSB_CODES = 64

# The residue after the first decision must lie this many LSB from the last one, or the
# step taken from the two is too coarse.
MIN_SPAN_LSB = 32

# A code further than half this from the designed transfer belongs to a converter that
# does not convert. Offset and gain are reported elsewhere, not judged here.
WINDOW_LSB = 40


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _decisions(name, value, codes):
    value = _number(name, value)
    if value != round(value) or not 0 <= value < codes:
        raise ValueError(f"{name} must be an integer from 0 to {codes - 1}, not {value!r}")
    return int(round(value))


def _k(k):
    k = _number("k", k)
    if not 0.9 < k < 1.1:
        raise ValueError(f"k must lie near 1, not {k!r}")
    return k


def trial_code(msb, lsb, k):
    """Code of the plates before the last decision, in output LSB.

    msb and lsb are the raw decisions of the conversion. Before the last
    decision bit 0 of the LSB array is the trial, so it counts as set.
    """
    msb = _decisions("msb", msb, MSB_CODES)
    lsb = _decisions("lsb", lsb, LSB_CODES)
    return LSB_PER_UNIT * (msb + _k(k) * (lsb | 1) / LSB_CODES)


def first_code(msb):
    """Code of the plates after the first decision (bit 10 decided, bit 9 on trial)."""
    msb = _decisions("msb", msb, MSB_CODES)
    return LSB_PER_UNIT * (16 * (msb >> 4) + 8)


def step_from_residues(msb, lsb, k, first_residue, last_residue):
    """Top-node difference of one output LSB, from two residues of one conversion.

    The residue v(topp) - v(topn) is the step times the plates' code less the
    input's code, so the two residues differ by the step times the codes'
    difference.
    """
    first_residue = _number("first_residue", first_residue)
    last_residue = _number("last_residue", last_residue)
    span = first_code(msb) - trial_code(msb, lsb, k)
    if abs(span) < MIN_SPAN_LSB:
        raise ValueError(f"the two residues lie only {span:.1f} LSB apart")
    step = (first_residue - last_residue) / span
    if step <= 0:
        raise ValueError(f"the residues give a step of {step!r} V, which must be positive")
    return step


def fine_code(msb, lsb, k, residue, step):
    """Code of the input to a fraction of an LSB: the trial code less residue over step.

    residue is v(topp) - v(topn) just before the last decision, and step the
    top-node difference of one output LSB. A residue above zero means the
    plates stand above the input.
    """
    residue = _number("residue", residue)
    step = _number("step", step)
    if step <= 0:
        raise ValueError(f"step must be positive, not {step!r}")
    return trial_code(msb, lsb, k) - residue / step


def check_window(name, code, vin, vref, window=WINDOW_LSB):
    """Raise ValueError unless code lies within window / 2 of the designed transfer."""
    code = _number(name, code)
    designed = float(ideal_code(_number("vin", vin), _number("vref", vref)))
    if not abs(code - designed) <= window / 2:
        raise ValueError(f"{name} is {code:.1f}, outside {window} codes around the designed {designed:.1f}")
    return code - designed


def final_code(msb, lsb, k):
    """Code of the plates after the last decision, before the logic rounds it."""
    msb = _decisions("msb", msb, MSB_CODES)
    lsb = _decisions("lsb", lsb, LSB_CODES)
    return LSB_PER_UNIT * (msb + _k(k) * lsb / LSB_CODES)


def lsb_array_step(k):
    """One LSB-array unit in output LSB."""
    return LSB_PER_UNIT * _k(k) / LSB_CODES


@dataclass
class Conversion:
    code: float  # the logic's code
    fine: float  # code resolved from the residue
    step: float  # V of top-node difference per output LSB
    after: float  # plates after the last decision less the input, in output LSB
    converged: bool  # after lies within one LSB-array step


def resolve(figures, name, k, vin, vref):
    """Resolve conversion name from its printed figures, failing unless it completed.

    figures holds valid_NAME, code_NAME, msb_NAME, lsb_NAME, residue_first_NAME
    and residue_last_NAME. Both the code and the fine code must lie inside the
    window around the designed transfer.
    """
    if figures[f"valid_{name}"] != 1:
        raise ValueError(f"conversion {name} gave no valid strobe")
    msb, lsb = figures[f"msb_{name}"], figures[f"lsb_{name}"]
    step = step_from_residues(msb, lsb, k, figures[f"residue_first_{name}"], figures[f"residue_last_{name}"])
    fine = fine_code(msb, lsb, k, figures[f"residue_last_{name}"], step)
    code = figures[f"code_{name}"]
    check_window(f"code_{name}", code, vin, vref)
    check_window(f"fine_{name}", fine, vin, vref)
    after = final_code(msb, lsb, k) - fine
    converged = abs(after) <= lsb_array_step(k)
    return Conversion(code=float(code), fine=fine, step=step, after=after, converged=converged)


# A wake-up code further than this from the settled code is wrong, whatever its residue says.
CODE_TOLERANCE = 1


def wake_error(wake, settled):
    """Error of a wake-up conversion against a settled one, in LSB.

    The fine codes cancel a wrong decision with its own residue, so they
    stand for the conversion only when it converged and its code lies within
    one of the settled code. Otherwise its code is compared with the settled
    input. A settled conversion that did not converge cannot serve as the
    reference, which raises ValueError.
    """
    if not settled.converged:
        raise ValueError(f"the settled conversion did not converge (residue {settled.after:.2f} LSB)")
    if wake.converged and abs(wake.code - settled.code) <= CODE_TOLERANCE:
        return abs(wake.fine - settled.fine)
    return abs(wake.code - settled.fine)

"""Code transitions of a SAR converter from its decision thresholds, and DNL and INL from transitions."""

from dataclasses import dataclass

import numpy as np

DECISIONS = 11
CODES = 1024


def threshold_slope(inputs, first_residues):
    """Comparator input per volt of converter input, from the first decision.

    Every conversion compares against the same first threshold, so the first
    residue is a straight line in the input, falling as the input rises.
    """
    inputs = np.asarray(inputs, dtype=float)
    first_residues = np.asarray(first_residues, dtype=float)
    if len(inputs) < 3 or inputs.shape != first_residues.shape:
        raise ValueError("the slope needs three or more conversions with one residue each")
    slope, intercept = np.polyfit(inputs, first_residues, 1)
    fitted = slope * inputs + intercept
    spread = np.max(np.abs(first_residues - fitted))
    if slope >= 0 or spread > 1e-6 * abs(slope) * np.ptp(inputs):
        raise ValueError("the first residues do not fall on one line against the input")
    return -slope


def node_thresholds(inputs, raws, residues, gain):
    """Threshold of every decision node that the conversions passed through.

    A node is (decision, bits decided before it). The comparator input at a
    decision is gain * (threshold - input), positive when the input is below
    the threshold, which gives a 0 bit. Returns {node: threshold} and the
    largest disagreement between conversions that met the same node.
    """
    inputs = np.asarray(inputs, dtype=float)
    raws = np.asarray(raws, dtype=int)
    residues = np.asarray(residues, dtype=float)
    if residues.shape != (len(inputs), DECISIONS) or raws.shape != inputs.shape:
        raise ValueError("each conversion needs a raw code and 11 residues")
    if np.any((raws < 0) | (raws >= 2**DECISIONS)):
        raise ValueError("raw codes must have 11 bits")
    found = {}
    spread = 0.0
    for value, raw, row in zip(inputs, raws, residues):
        for decision in range(DECISIONS):
            node = (decision, int(raw) >> (DECISIONS - decision))
            threshold = value + row[decision] / gain
            bit = (int(raw) >> (DECISIONS - 1 - decision)) & 1
            if (bit == 1) != (threshold <= value):
                raise ValueError(f"decision {decision + 1} of raw code {raw} disagrees with its residue")
            if node in found:
                spread = max(spread, abs(found[node] - threshold))
            else:
                found[node] = threshold
    return found, spread


def raw_intervals(thresholds, low, high):
    """Walk the decision tree between low and high.

    Returns the raw codes in input order as (raw, start, end) and the nodes
    that some input reaches but no conversion measured, as (node, start, end).
    """
    intervals, unknown = [], []
    stack = [((0, 0), low, high)]
    while stack:
        node, start, end = stack.pop()
        if start >= end:
            continue
        decision, prefix = node
        if decision == DECISIONS:
            intervals.append((prefix, start, end))
            continue
        if node not in thresholds:
            unknown.append((node, start, end))
            continue
        threshold = thresholds[node]
        stack.append(((decision + 1, 2 * prefix + 1), max(start, threshold), end))
        stack.append(((decision + 1, 2 * prefix), start, min(end, threshold)))
    intervals.sort(key=lambda item: item[1])
    return intervals, unknown


def code_transitions(intervals, code_of_raw):
    """Input at which each code 1 to 1023 begins, from ordered raw-code intervals."""
    transitions = np.full(CODES, np.nan)
    previous = None
    for raw, start, _ in intervals:
        code = code_of_raw(raw)
        if previous is None:
            previous = code
            continue
        if code < previous:
            raise ValueError("the codes fall as the input rises")
        transitions[previous + 1 : code + 1] = start
        previous = code
    if np.any(np.isnan(transitions[1:])):
        missing = [int(k) for k in np.flatnonzero(np.isnan(transitions[1:])) + 1][:5]
        raise ValueError(f"the inputs did not reach every code, for example {missing}")
    return transitions[1:]


@dataclass
class Linearity:
    dnl: np.ndarray  # codes 1 to 1022, LSB
    inl: np.ndarray  # codes 1 to 1023, LSB

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))


def linearity(transitions):
    """DNL and INL from the 1023 transitions, against the line through the end transitions."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (CODES - 1,):
        raise ValueError("1023 transitions are needed")
    if not np.all(np.isfinite(transitions)):
        raise ValueError("transitions must be finite")
    if np.any(np.diff(transitions) < 0):
        raise ValueError("transitions must not fall")
    step = (transitions[-1] - transitions[0]) / (CODES - 2)
    if step <= 0:
        raise ValueError("the transitions span nothing")
    widths = np.diff(transitions)
    inl = (transitions - transitions[0]) / step - np.arange(CODES - 1)
    return Linearity(dnl=widths / step - 1.0, inl=inl)


def corrected_code(raw, k_fixed):
    """The logic's correction: round(32 (M + K L / 64)) clamped to 10 bits, K with 10 fraction bits."""
    msb, lsb = raw >> 6, raw & 63
    return min(((msb << 16) + k_fixed * lsb + 1024) >> 11, CODES - 1)

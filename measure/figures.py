"""Read the "name = value" lines that the benches print."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Return {name: value} for every name, the last value printed under it.

    A name that is missing, or printed with something that is not a finite
    number, raises ValueError.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))

    values = {}
    for name in names:
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {found[name]!r}")
        values[name] = value
    return values


def worst(figures, names):
    """Return (name, value) of the largest figure among names."""
    if not names:
        raise ValueError("no figures to compare")
    name = max(names, key=lambda key: figures[key])
    return name, figures[name]


# gate-to-channel stress of the sampling and reset switches, as the converter
# testbenches print it
SWITCH_STRESS = [
    f"stress_{pair}_{side}"
    for pair in ("sample_plate", "sample_input", "reset_top", "reset_lsb", "reset_vcm", "reset_lsb_vcm")
    for side in ("p", "n")
]


def switch_stress_lines(figures):
    """Lines giving the worst switch stress, in volts and over VDDA (figure vdda_v)."""
    where, stress = worst(figures, SWITCH_STRESS)
    return [
        f"stress_v = {stress:.4f}",
        f"note: the largest switch stress is {where[len('stress_'):]}",
        f"stress_ratio = {stress / figures['vdda_v']:.4f}",
    ]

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

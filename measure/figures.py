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


# Gate-to-channel stress of the sampling and reset switches, as the converter
# testbenches print it. Each pair is the gate against one terminal, on side p or
# n of the core instance xadc. Every plate has its own sampling switch.
PLATES = ("16", "8", "4", "2", "1")
SWITCH_PAIRS = {
    **{f"sample_plate{plate}": ("xadc.xsample{side}.sg", "xadc.{side}" + plate) for plate in PLATES},
    "sample_input": ("xadc.xsample{side}.sg", "xadc.xsample{side}.vs"),
    "reset_top": ("xadc.xsample{side}.tg", "xadc.top{side}"),
    "reset_vcm": ("xadc.xsample{side}.tg", "xadc.vcm"),
    "reset_lsb": ("xadc.xsample{side}.lg", "xadc.lsb{side}"),
    "reset_lsb_half": ("xadc.xsample{side}.lg", "xadc.half"),
}
SWITCH_STRESS = [f"stress_{pair}_{side}" for pair in SWITCH_PAIRS for side in ("p", "n")]


def switch_stress_deck(start, stop):
    """ngspice lines that print every figure of SWITCH_STRESS over a window in ns."""
    lets, measures, echoes = [], [], []
    for pair, (gate, other) in SWITCH_PAIRS.items():
        for side in ("p", "n"):
            name = f"{pair}_{side}"
            lets.append(f"let {name} = v({gate.format(side=side)}) - v({other.format(side=side)})")
            measures.append(f"meas tran stress_{name} max {name} from={start}n to={stop}n")
            echoes.append(f'echo "stress_{name} = $&stress_{name}"')
    return lets + measures + echoes


def switch_stress_nodes():
    """The nodes that switch_stress_deck reads, for a save line."""
    nodes = []
    for gate, other in SWITCH_PAIRS.values():
        for side in ("p", "n"):
            for node in (gate.format(side=side), other.format(side=side)):
                if node not in nodes:
                    nodes.append(node)
    return nodes


def switch_stress_lines(figures):
    """Lines giving the worst switch stress, in volts and over VDDA (figure vdda_v)."""
    where, stress = worst(figures, SWITCH_STRESS)
    return [
        f"stress_v = {stress:.4f}",
        f"note: the largest switch stress is {where[len('stress_'):]}",
        f"stress_ratio = {stress / figures['vdda_v']:.4f}",
    ]

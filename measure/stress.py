"""Terminal pairs of a subcircuit's transistors, written as ngspice lines for a testbench."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BEGIN = "* stress pairs, written by python3 measure/stress.py"
END = "* end of stress pairs"


def _lines(text):
    """Logical lines of a netlist, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuit(text, name):
    """Return (ports, transistors) of one subcircuit.

    Each transistor is (instance, drain, gate, source). A subcircuit that is
    missing or holds no transistor raises ValueError.
    """
    ports = None
    transistors = []
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None:
            continue
        if words[0].lower() == ".ends":
            break
        if re.match(r"x?m", words[0], re.IGNORECASE) and any("nmos" in word or "pmos" in word for word in words):
            if len(words) < 6:
                raise ValueError(f"transistor with too few nodes: {line}")
            transistors.append((words[0], words[1], words[2], words[3]))
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    if not transistors:
        raise ValueError(f"no transistor in {name}")
    return ports, transistors


def instances(text, cell):
    """Return {instance: {port net: testbench net}} for every instance of cell in a deck."""
    found = {}
    for line in _lines(text):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1] == cell:
            found[words[0]] = words[1:-1]
    return found


def gate_pairs(transistors):
    """Gate against drain and gate against source, each unordered pair once, in netlist order."""
    pairs = []
    for _, drain, gate, source in transistors:
        for other in (drain, source):
            pair = (gate, other)
            if gate != other and pair not in pairs and pair[::-1] not in pairs:
                pairs.append(pair)
    return pairs


def channel_pairs(transistors):
    """Drain against source, each unordered pair once, in netlist order."""
    pairs = []
    for _, drain, _, source in transistors:
        pair = (drain, source)
        if drain != source and pair not in pairs and pair[::-1] not in pairs:
            pairs.append(pair)
    return pairs


def bench_net(net, instance, ports, connections):
    """The testbench's name for a net of one instance."""
    if net in ports:
        return connections[ports.index(net)]
    if net in ("vdda", "vssa", "0"):
        return net
    return f"{instance}.{net}"


def running_max(vector, pairs, instance, ports, connections):
    """ngspice lines that raise vector to the largest |v(a) - v(b)| over the pairs."""
    lines = []
    for a, b in pairs:
        first = bench_net(a, instance, ports, connections)
        second = bench_net(b, instance, ports, connections)
        term = f"abs(v({first})-v({second}))"
        lines.append(f"let {vector} = ({vector} + {term} + abs({vector} - {term}))/2")
    return lines


def block(cell_text, deck_text, cell):
    """The generated block of the deck: the gate pairs into stress, the channels into vds."""
    ports, transistors = subcircuit(cell_text, cell)
    found = instances(deck_text, cell)
    if not found:
        raise ValueError(f"the deck has no instance of {cell}")
    lines = [BEGIN, "let stress = 0*v(vdda)", "let vds = 0*v(vdda)"]
    for instance, connections in found.items():
        if len(connections) != len(ports):
            raise ValueError(f"{instance} has {len(connections)} nodes, {cell} has {len(ports)} ports")
        lines += running_max("stress", gate_pairs(transistors), instance, ports, connections)
        lines += running_max("vds", channel_pairs(transistors), instance, ports, connections)
    lines.append(END)
    return lines


def replace_block(deck_text, lines):
    """The deck with its generated block replaced by lines."""
    start = deck_text.index(BEGIN)
    stop = deck_text.index(END) + len(END)
    return deck_text[:start] + "\n".join(lines) + deck_text[stop:]


def main(argv):
    cell = ROOT / "cells" / "sampler.spice"
    deck = ROOT / "benches" / "sampler.sp"
    text = deck.read_text()
    updated = replace_block(text, block(cell.read_text(), text, "sampler"))
    if "--check" in argv:
        return 0 if updated == text else 1
    deck.write_text(updated)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

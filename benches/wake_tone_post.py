#!/usr/bin/env python3
"""Conversions 0 and 2 of each burst on the fs/2 tone, resolved from the top-node residue."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import read_figures, worst  # noqa: E402
from measure.residue import resolve, wake_error  # noqa: E402
from measure.weights import logic_k  # noqa: E402

BURSTS = {"a": "from enable", "b": "after an enabled idle"}
FIGURES = ["valid", "code", "msb", "lsb", "residue_first", "residue_last"]


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    conversions = [f"{burst}{index}" for burst in BURSTS for index in range(3)]
    names = [f"{figure}_{name}" for name in conversions for figure in FIGURES + ["vin"]] + ["vref_v"]
    figures = read_figures(log.read_text(), names)
    k = logic_k((ROOT / "rtl" / "sar_k_pkg.sv").read_text())

    resolved = {name: resolve(figures, name, k, figures[f"vin_{name}"], figures["vref_v"]) for name in conversions}
    for name, conversion in resolved.items():
        print(f"fine_{name} = {conversion.fine:.3f}")
        print(f"step_{name}_mv = {1e3 * conversion.step:.4f}")
        print(f"after_{name}_lsb = {conversion.after:.3f}")

    unconverged = [name for name, conversion in resolved.items() if not conversion.converged]
    if unconverged:
        print("note: not converged: " + ", ".join(unconverged))
    print(f"unconverged = {len(unconverged)}")

    # conversion 2 sees the same input and slope as conversion 0
    errors = {}
    for burst in BURSTS:
        errors[f"error_{burst}_lsb"] = wake_error(resolved[f"{burst}0"], resolved[f"{burst}2"])
        print(f"error_{burst}_lsb = {errors[f'error_{burst}_lsb']:.3f}")
    where, error = worst(errors, list(errors))
    print(f"note: the worse burst is the one {BURSTS[where[len('error_')]]}")
    print(f"error_lsb = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

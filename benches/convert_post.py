#!/usr/bin/env python3
"""Endpoint fit of the convert bench's eight codes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import read_figures, worst  # noqa: E402
from measure.linearity import check_conversions  # noqa: E402

POINTS = 8
STRESS = [
    f"stress_{pair}_{side}"
    for pair in ("sample_plate", "sample_input", "reset_top", "reset_lsb", "reset_vcm", "reset_lsb_vcm")
    for side in ("p", "n")
]


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    names = [f"vd_{k}" for k in range(POINTS)] + [f"code_{k}" for k in range(POINTS)]
    names += [f"valid_{k}" for k in range(POINTS)]
    names += ["vref_v", "vdda_v"] + STRESS
    figures = read_figures(log.read_text(), names)

    vin = [figures[f"vd_{k}"] for k in range(POINTS)]
    codes = [figures[f"code_{k}"] for k in range(POINTS)]
    completed = [figures[f"valid_{k}"] for k in range(POINTS)]
    fit = check_conversions(vin, codes, figures["vref_v"], completed)

    for k, error in enumerate(fit.errors):
        print(f"error_{k}_lsb = {error:.3f}")
    print(f"max_error_lsb = {fit.max_error:.3f}")
    print(f"offset_lsb = {fit.offset_error():.3f}")
    print(f"gain_error_pct = {100 * fit.gain_error(figures['vref_v']):.3f}")

    where, stress = worst(figures, STRESS)
    print(f"stress_v = {stress:.4f}")
    print(f"note: the largest switch stress is {where[len('stress_'):]}")
    print(f"stress_ratio = {stress / figures['vdda_v']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Endpoint fit of the convert bench's eight codes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import SWITCH_STRESS, read_figures, switch_stress_lines  # noqa: E402
from measure.linearity import check_conversions  # noqa: E402
from measure.load import current_per_volt  # noqa: E402

POINTS = 8


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    names = [f"vd_{k}" for k in range(POINTS)] + [f"code_{k}" for k in range(POINTS)]
    names += [f"valid_{k}" for k in range(POINTS)]
    names += [f"input_{side}_ua_{k}" for side in "pn" for k in range(POINTS)]
    names += ["vref_v", "vdda_v", "vcm_in_v"] + SWITCH_STRESS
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

    # input load against VREF - VIN, both pins together
    common = figures["vcm_in_v"]
    pins = [common + v / 2 for v in vin] + [common - v / 2 for v in vin]
    currents = [figures[f"input_{side}_ua_{k}"] for side in "pn" for k in range(POINTS)]
    slope, intercept = current_per_volt(figures["vref_v"], pins, currents)
    print(f"input_ua_per_v = {slope:.3f}")
    print(f"input_offset_ua = {intercept:.3f}")

    for line in switch_stress_lines(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

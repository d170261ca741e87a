#!/usr/bin/env python3
"""Worst gate-to-channel stress of the switches across the power-down edges."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import SWITCH_STRESS, read_figures, switch_stress_lines  # noqa: E402
from measure.residue import check_window  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    names = ["code_a0", "completed_a0", "sampled_b", "vd_v", "vref_v", "vdda_v"] + SWITCH_STRESS
    figures = read_figures(log.read_text(), names)

    # The stress means nothing unless the converter converted the full-scale input
    # before the first power-down edge and had sampled before the second.
    if figures["completed_a0"] != 1:
        raise ValueError("conversion A0 gave no valid strobe")
    if figures["sampled_b"] != 1:
        raise ValueError("conversion B never boosted its sampling switches")
    check_window("code_a0", figures["code_a0"], figures["vd_v"], figures["vref_v"])

    for line in switch_stress_lines(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

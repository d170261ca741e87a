#!/usr/bin/env python3
"""Wake-up conversions against settled ones, resolved from the top-node residue."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import read_figures  # noqa: E402
from measure.residue import resolve  # noqa: E402
from measure.weights import logic_k  # noqa: E402

CONVERSIONS = ["1us", "1us_settled", "300ns", "300ns_settled"]
FIGURES = ["valid", "code", "msb", "lsb", "residue_first", "residue_last"]


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    names = [f"{figure}_{name}" for name in CONVERSIONS for figure in FIGURES] + ["vd_v", "vref_v"]
    figures = read_figures(log.read_text(), names)
    k = logic_k((ROOT / "rtl" / "sar_k_pkg.sv").read_text())

    resolved = {name: resolve(figures, name, k, figures["vd_v"], figures["vref_v"]) for name in CONVERSIONS}
    for name, conversion in resolved.items():
        print(f"fine_{name} = {conversion.fine:.3f}")
        print(f"step_{name}_mv = {1e3 * conversion.step:.4f}")

    error_1us = abs(resolved["1us"].fine - resolved["1us_settled"].fine)
    error_300ns = abs(resolved["300ns"].fine - resolved["300ns_settled"].fine)
    print(f"error_lsb = {error_1us:.3f}")
    print(f"error_300ns_lsb = {error_300ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Wake-up conversions against settled ones, resolved from the top-node residue."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import read_figures  # noqa: E402
from measure.residue import resolve, wake_error  # noqa: E402
from measure.weights import logic_k  # noqa: E402

CONVERSIONS = ["1us", "1us_settled", "after_run", "300ns", "300ns_settled"]
FIGURES = ["valid", "code", "msb", "lsb", "residue_first", "residue_last"]

# figure, wake-up conversion, settled conversion of the same input
ERRORS = [
    ("error_lsb", "1us", "1us_settled"),
    ("error_300ns_lsb", "300ns", "300ns_settled"),
    ("error_after_run_lsb", "after_run", "1us_settled"),
]


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    names = [f"{figure}_{name}" for name in CONVERSIONS for figure in FIGURES] + ["vd_v", "vref_v"]
    figures = read_figures(log.read_text(), names)
    k = logic_k((ROOT / "rtl" / "sar_k_pkg.sv").read_text())

    resolved = {name: resolve(figures, name, k, figures["vd_v"], figures["vref_v"]) for name in CONVERSIONS}
    for name, conversion in resolved.items():
        print(f"fine_{name} = {conversion.fine:.3f}")
        print(f"step_{name}_mv = {1e3 * conversion.step:.4f}")
        print(f"after_{name}_lsb = {conversion.after:.3f}")

    unconverged = [name for name, conversion in resolved.items() if not conversion.converged]
    if unconverged:
        print("note: not converged: " + ", ".join(unconverged))
    print(f"unconverged = {len(unconverged)}")

    for figure, wake, settled in ERRORS:
        print(f"{figure} = {wake_error(resolved[wake], resolved[settled]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Runs a testbench of sar_logic in Icarus and relays its figure."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sar_k_pkg.sv", ROOT / "rtl" / "sar_logic.sv"]
MODEL = ROOT / "model" / "adc_model.sv"

# testbench, the model beside it, the figure it prints
BENCHES = {
    "logic": ("logic_tb", [MODEL], "failures"),
    "reset": ("reset_tb", [], "unknown_outputs"),
}


class RunFailed(Exception):
    pass


def read_figure(text, top, figure):
    """The figure from a finished run's output; a run that did not finish or printed it other than once fails."""
    if not re.search(rf"^{top} finished$", text, re.MULTILINE):
        raise RunFailed(f"{top} did not finish")
    values = re.findall(rf"^{figure} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise RunFailed(f"{top} printed {figure} {len(values)} times")
    try:
        return int(values[0])
    except ValueError:
        raise RunFailed(f"{top} printed {figure} = {values[0]}") from None


def run(bench, folder):
    top, model, figure = BENCHES[bench]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    files = [*RTL, *model, ROOT / "benches" / f"{top}.sv"]
    for path in files:
        if not path.is_file():
            raise RunFailed(f"no file {path}")

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, files)],
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RunFailed(f"iverilog failed:\n{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RunFailed(f"vvp exited with {simulated.returncode}")
    return figure, read_figure(simulated.stdout, top, figure), [str(path.relative_to(ROOT)) for path in files]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        figure, value, files = run(args.bench, folder)
    except RunFailed as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print(f"sources: {' '.join(files)}")
    print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The convert testbench's eight conversions on transistors and on the model, at one corner."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import read_figures  # noqa: E402
from measure.linearity import check_conversions  # noqa: E402
from model import decks  # noqa: E402

POINTS = 8
LEAF_CELLS = ("cdac", "sampler", "comparator", "dac_driver", "vcm_source")


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def convert_deck(header, netlist):
    """benches/convert.sp as it stands, with the corner's cells in place of the schematic includes."""
    harness = (ROOT / "benches" / "harness.spice").read_text()
    for cell in LEAF_CELLS:
        line = f".include $ROOT/cells/{cell}.spice\n"
        if line not in harness:
            raise RuntimeError(f"the harness no longer includes {cell} as expected")
        harness = harness.replace(line, "")
    text = (ROOT / "benches" / "convert.sp").read_text()
    line = ".include $ROOT/benches/harness.spice"
    if line not in text:
        raise RuntimeError("the convert deck no longer includes the harness as expected")
    title, body = text.split("\n", 1)
    body = body.replace(line, harness)
    return (title + "\n" + decks.includes(header, netlist) + body).replace("$ROOT", str(ROOT))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    bench = model_bench()

    # model first, so that a broken model fails before the long transient
    try:
        values = bench.characterise_array(work)
        vvp = bench.compile_model(work)
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"agree: model setup failed: {error}", file=sys.stderr)
        return 1

    try:
        output = decks.run_deck(work, "convert", convert_deck(header, netlist), timeout=1500)
        names = [f"{kind}_{k}" for kind in ("vd", "code", "valid") for k in range(POINTS)] + ["vref_v"]
        figures = read_figures(output, names)
        vin = [figures[f"vd_{k}"] for k in range(POINTS)]
        transistor = [figures[f"code_{k}"] for k in range(POINTS)]
        check_conversions(vin, transistor, figures["vref_v"], [figures[f"valid_{k}"] for k in range(POINTS)])
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"agree: the transistor conversions failed: {error}", file=sys.stderr)
        return 1

    try:
        params = work / "agree.params"
        bench.write_params(params, dict(values, mismatch_sigma=0.0, noise_on=0), "no mismatch, no noise, no sampler error")
        model, _, _ = bench.convert(vvp, work, params, vin, "agree")
        check_conversions(vin, model, figures["vref_v"], [1] * POINTS)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"agree: the model conversions failed: {error}", file=sys.stderr)
        return 1

    for k in range(POINTS):
        print(f"transistor_code_{k} = {int(transistor[k])}")
        print(f"model_code_{k} = {int(model[k])}")
    difference = np.abs(np.asarray(model, dtype=float) - np.asarray(transistor, dtype=float))
    print(f"max_abs_diff_lsb = {difference.max():.3f}")
    print(f"mean_abs_diff_lsb = {difference.mean():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

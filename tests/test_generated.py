import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("sar_k_gen", ROOT / "rtl" / "sar_k_gen.py")
sar_k_gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_k_gen)


def test_cdac_netlist_matches_its_generator(tmp_path):
    out = tmp_path / "cdac.spice"
    subprocess.run([sys.executable, str(ROOT / "cells" / "cdac_gen.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "cells" / "cdac.spice").read_text()


def test_k_package_matches_its_generator():
    text = (ROOT / "rtl" / "sar_k_pkg.sv").read_text()
    run = re.search(r"^// run: (.*)$", text, re.MULTILINE).group(1)
    measured = re.search(r"side P ([0-9.]+), side N ([0-9.]+)", text)
    _, again = sar_k_gen.package(float(measured.group(1)), float(measured.group(2)), run)
    assert again == text

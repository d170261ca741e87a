import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_cdac_netlist_matches_its_generator(tmp_path):
    out = tmp_path / "cdac.spice"
    subprocess.run([sys.executable, str(ROOT / "cells" / "cdac_gen.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "cells" / "cdac.spice").read_text()


def test_k_package_matches_its_generator(tmp_path):
    out = tmp_path / "sar_k_pkg.sv"
    subprocess.run(
        [sys.executable, str(ROOT / "rtl" / "sar_k_gen.py"), "cells/cdac.spice", "--out", str(out)],
        check=True,
        cwd=ROOT,
    )
    assert out.read_text() == (ROOT / "rtl" / "sar_k_pkg.sv").read_text()

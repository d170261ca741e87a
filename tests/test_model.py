import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.array import Side
from measure.linearity import ideal_code

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sar_k_pkg.sv", "rtl/sar_logic.sv", "model/adc_model.sv", "model/model_tb.sv"]
INPUTS = [-0.985, -0.4, 0.0, 0.15, 0.985]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / name) for name in SOURCES], check=True)
    return target


def run(vvp, tmp_path, params=None, inputs=INPUTS, extra=()):
    np.savetxt(tmp_path / "inputs", inputs)
    command = ["vvp", "-n", str(vvp), f"+inputs={tmp_path / 'inputs'}", f"+codes={tmp_path / 'codes'}", *extra]
    if params is not None:
        (tmp_path / "params").write_text(params)
        command.append(f"+params={tmp_path / 'params'}")
    result = subprocess.run(command, capture_output=True, text=True)
    return result, tmp_path / "codes"


def test_nominal_model_converts_to_the_designed_transfer(vvp, tmp_path):
    result, codes = run(vvp, tmp_path)
    assert result.returncode == 0 and "FATAL" not in result.stdout
    table = np.loadtxt(codes, ndmin=2)
    assert table[:, 0] == pytest.approx(ideal_code(INPUTS, 1.0), abs=1.5)


def test_half_reference_doubles_the_codes_from_midscale(vvp, tmp_path):
    result, codes = run(vvp, tmp_path, params="vref 0.5\n", inputs=[-0.2, 0.2])
    assert result.returncode == 0
    table = np.loadtxt(codes, ndmin=2)
    assert table[:, 0] - 512 == pytest.approx([-198, 198], abs=2)


def test_k_matches_the_bridge_formula(vvp, tmp_path):
    params = "coupling_p 0.03\nlsb_parasitic_p 0.2\ntop_parasitic_p 0.5\nlsb_parasitic_n 0.45\n"
    result, _ = run(vvp, tmp_path, params=params, extra=["+report_k"])
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("k_model"))
    weights = {group: 1.0 for group in ["16", "8", "4", "2", "1", "l32", "l16", "l8", "l4", "l2", "l1"]}
    expected_p = Side(weights, link=1.03, top_parasitic=0.5, lsb_parasitic=0.2).k()
    expected_n = Side(weights, link=1.0, top_parasitic=0.3, lsb_parasitic=0.45).k()
    assert float(values["k_model_p"]) == pytest.approx(expected_p, abs=2e-6)
    assert float(values["k_model_n"]) == pytest.approx(expected_n, abs=2e-6)
    assert float(values["k_model_p"]) > float(values["k_model_n"])


@pytest.mark.parametrize("params", ["bridge_q 1.0\n", "vref one\n", "lsb_parasitic_p\n"])
def test_garbled_parameter_file_fails(vvp, tmp_path, params):
    result, _ = run(vvp, tmp_path, params=params)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr


def test_missing_parameter_file_fails(vvp, tmp_path):
    result = subprocess.run(
        ["vvp", "-n", str(vvp), "+params=/nonexistent/params", f"+inputs={tmp_path}/none", f"+codes={tmp_path}/codes"],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr

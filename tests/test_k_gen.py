import importlib.util
from pathlib import Path

import pytest

from measure.weights import k_from_responses, logic_k

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("sar_k_gen", ROOT / "rtl" / "sar_k_gen.py")
sar_k_gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_k_gen)


def test_k_from_a_known_array():
    # p = 0.5 and c = 0.02 units: one LSB unit weighs (1 + c) / (64 + c + p) of an MSB unit
    weight = 1.02 / 64.52
    k = k_from_responses(63 * weight, 31.0)
    assert k == pytest.approx(64 * weight, rel=1e-9)
    assert k_from_responses(2 * 63 * weight, 31.0) == pytest.approx(2 * k)
    assert k_from_responses(31.0, 63 * weight) != pytest.approx(k)


@pytest.mark.parametrize("lsb, msb", [(0.0, 1.0), (-0.03, 0.97), (0.03, 0.0), (float("nan"), 1.0), ("0.03", 1.0)])
def test_bad_responses_fail(lsb, msb):
    with pytest.raises(ValueError):
        k_from_responses(lsb, msb)


def test_logic_k_reads_the_package():
    assert logic_k("localparam logic [11:0] K_FIXED = 12'd1025;") == pytest.approx(1025 / 1024)
    with pytest.raises(ValueError):
        logic_k("localparam logic [11:0] K_ONE = 12'd1025;")


def test_package_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("k_p = 1.000700\nk_n = 1.001300\nk_logic = 1.0\nk_error = 0.0\n")
    out = tmp_path / "pkg.sv"
    sar_k_gen.main([str(log), "--run", "a test run", "--out", str(out)])
    text = out.read_text()
    assert f"K_FIXED = 12'd{round(1.001 * 1024)};" in text
    assert "// run: a test run" in text
    assert logic_k(text) == pytest.approx(1.001, abs=0.5 / 1024)


@pytest.mark.parametrize(
    "text",
    ["", "k_p = 1.0\n", "k_p = 1.0\nk_n = one\n", "k_p = 1.0\nk_n = 1.96\n", "k_p = 0.5\nk_n = 1.0\n"],
)
def test_garbled_or_implausible_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        sar_k_gen.main([str(log), "--run", "x", "--out", str(tmp_path / "pkg.sv")])

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sar_k_gen", ROOT / "rtl" / "sar_k_gen.py")
sar_k_gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_k_gen)


def test_known_p_and_c(tmp_path):
    out = tmp_path / "pkg.sv"
    sar_k_gen.main([str(CASES / "small_cdac.spice"), "--out", str(out)])
    expected = 64 * 1.02 / (64 + 0.02 + 0.5)
    text = out.read_text()
    assert f"K_FIXED = 12'd{round(expected * 1024)};" in text
    assert "p = 0.5000, c = 0.0200" in text

    pairs = sar_k_gen.capacitances((CASES / "small_cdac.spice").read_text(), "cdac")
    p, c, k = sar_k_gen.side_weight(pairs, "topp", "lsbp")
    assert (p, c) == pytest.approx((0.5, 0.02), abs=1e-4)
    assert k == pytest.approx(expected, rel=1e-6)


def test_coupling_raises_k_and_parasitic_lowers_it():
    text = (CASES / "small_cdac.spice").read_text()
    pairs = sar_k_gen.capacitances(text, "cdac")
    _, _, k = sar_k_gen.side_weight(pairs, "topp", "lsbp")
    no_coupling = text.replace("ccouplep lsbp topp", "ccouplep lsbp vssa")
    _, _, k_lower = sar_k_gen.side_weight(sar_k_gen.capacitances(no_coupling, "cdac"), "topp", "lsbp")
    assert k_lower == pytest.approx(64 / 64.52, rel=1e-5)
    assert k_lower < 1.0 < k


@pytest.mark.parametrize(
    "text",
    [
        "",
        ".subckt other a b\nc1 a b 1f\n.ends\n",
        ".subckt cdac topp lsbp\nxc1 lsbp topp cap_cmim w=10u\n.ends\n",
        ".subckt cdac topp lsbp\nc1 lsbp topp one\n.ends\n",
        ".subckt cdac topp lsbp\nr1 lsbp topp 1k\n.ends\n",
    ],
)
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        pairs = sar_k_gen.capacitances(text, "cdac")
        sar_k_gen.side_weight(pairs, "topp", "lsbp")

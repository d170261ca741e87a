import pytest

from measure.figures import read_figures, worst

LOG = """
Circuit: convert
code_0 = 17
code_1 = 1.006000e+03
note: something else
code_1 = 1007
"""


def test_reads_the_last_value_of_each_name():
    assert read_figures(LOG, ["code_0", "code_1"]) == {"code_0": 17.0, "code_1": 1007.0}


def test_missing_name_fails():
    with pytest.raises(ValueError, match="code_2"):
        read_figures(LOG, ["code_0", "code_2"])


@pytest.mark.parametrize("value", ["nan", "inf", "1.0x", "--"])
def test_garbled_value_fails(value):
    with pytest.raises(ValueError):
        read_figures(f"code_0 = {value}\n", ["code_0"])


def test_empty_log_fails():
    with pytest.raises(ValueError):
        read_figures("", ["code_0"])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    figures = {"a": 1.3, "b": 0.9}
    assert worst(figures, list(order)) == ("a", 1.3)
    figures = {"a": 0.9, "b": 1.3}
    assert worst(figures, list(order)) == ("b", 1.3)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst({"a": 1.0}, [])


from measure.figures import SWITCH_STRESS, switch_stress_lines  # noqa: E402


def test_switch_stress_picks_the_worst_pair_in_either_order():
    figures = {name: 0.9 for name in SWITCH_STRESS}
    figures["vdda_v"] = 1.2
    for name in (SWITCH_STRESS[0], SWITCH_STRESS[-1]):
        case = dict(figures, **{name: 1.26})
        lines = switch_stress_lines(case)
        assert lines[0] == "stress_v = 1.2600"
        assert lines[1].endswith(name[len("stress_"):])
        assert lines[2] == "stress_ratio = 1.0500"


def test_switch_stress_needs_every_pair():
    figures = {name: 0.9 for name in SWITCH_STRESS[1:]}
    figures["vdda_v"] = 1.2
    with pytest.raises(KeyError):
        switch_stress_lines(figures)


from pathlib import Path  # noqa: E402

from measure.figures import PLATES, switch_stress_deck, switch_stress_nodes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_every_plate_switch_is_probed_on_both_sides():
    for plate in PLATES:
        for side in "pn":
            assert f"stress_sample_plate{plate}_{side}" in SWITCH_STRESS
    lines = switch_stress_deck(100, 200)
    for plate in PLATES:
        assert f"let sample_plate{plate}_n = v(xadc.xsamplen.sg) - v(xadc.n{plate})" in lines


def test_lsb_reset_switch_is_judged_against_its_own_level():
    lines = switch_stress_deck(100, 200)
    assert "let reset_lsb_half_p = v(xadc.xsamplep.lg) - v(xadc.half)" in lines
    assert not any("lg) - v(xadc.vcm)" in line for line in lines)


def test_deck_lines_print_every_figure_once():
    lines = switch_stress_deck(100, 200)
    for name in SWITCH_STRESS:
        assert sum(line.startswith(f'echo "{name} = ') for line in lines) == 1
        assert f"meas tran {name} max {name[len('stress_'):]} from=100n to=200n" in lines


def _saved(deck):
    words = []
    lines = deck.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("save "))
    words += lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


@pytest.mark.parametrize("deck, start, stop", [("convert.sp", 562.5, 8562.5), ("stress_modes.sp", 100, 4300)])
def test_converter_decks_hold_the_shared_stress_lines(deck, start, stop):
    text = (ROOT / "benches" / deck).read_text()
    assert "\n".join(switch_stress_deck(start, stop)) in text
    saved = _saved(text)
    for node in switch_stress_nodes():
        assert node in saved

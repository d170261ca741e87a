import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M3.e", "M4.e", "M5.e", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]

ACTIVE, CONTACT, NWELL, PSD = (1, 0), (6, 0), (31, 0), (14, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

# Each test layout is drawn by a python that has KLayout's module, from a list of boxes a top cell.
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for name, boxes in json.loads(sys.argv[2]).items():
    cell = layout.create_cell(name)
    for (layer, datatype), box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="session")
def python():
    """This python if it has klayout.db, else $PYTHON_EXE; a missing module fails the tests rather than skips them."""
    for candidate in (sys.executable, os.environ.get("PYTHON_EXE")):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("no python with klayout.db: install KLayout's python module or set PYTHON_EXE")


@pytest.fixture
def check(python, tmp_path):
    def run(cells):
        path = tmp_path / "case.gds"
        if not isinstance(cells, dict):
            cells = {"top": cells}
        subprocess.run([python, "-c", DRAW, str(path), json.dumps(cells)], check=True)
        return rules(python, path)
    return run


def rules(python, path):
    result = subprocess.run([python, str(SCRIPT), str(path)], capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            counts[name] = int(value)
    if result.returncode in (0, 1):
        assert list(counts) == RULES
        assert result.returncode == (1 if any(counts.values()) else 0)
    return result.returncode, counts


def only(counts, rule, number):
    return counts == {name: number if name == rule else 0 for name in RULES}


def facing(layer, width, length, space, neighbour=0.2, run=None):
    """A line of the given width beside a narrow one, space apart, overlapping over run."""
    run = length if run is None else run
    return [[layer, [0, 0, width, length]], [layer, [width + space, 0, width + space + neighbour, run]]]


# wide-metal spacing: each threshold from both sides

@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.22, 0)])
def test_metal1_wide_line_space(check, space, expected):
    code, counts = check(facing(METALS["M1"], 0.31, 3.0, space, run=1.01))
    assert only(counts, "M1.e", expected)


def test_metal1_line_not_wide_enough(check):
    assert only(check(facing(METALS["M1"], 0.30, 3.0, 0.19, run=1.01))[1], "M1.e", 0)


@pytest.mark.parametrize("run, expected", [(1.0, 0), (1.01, 1)])
def test_metal1_parallel_run(check, run, expected):
    assert only(check(facing(METALS["M1"], 0.31, 3.0, 0.2, run=run))[1], "M1.e", expected)


@pytest.mark.parametrize("metal", ["M2", "M3", "M4", "M5"])
@pytest.mark.parametrize("width, space, expected", [(0.40, 0.23, 1), (0.40, 0.24, 0), (0.39, 0.23, 0)])
def test_upper_metal_wide_line_space(check, metal, width, space, expected):
    code, counts = check(facing(METALS[metal], width, 3.0, space, run=1.01))
    assert only(counts, f"{metal}.e", expected)
    assert code == expected


@pytest.mark.parametrize("metal", ["M1", "M2", "M5"])
@pytest.mark.parametrize("width, run, space, expected", [
    (10.01, 10.01, 0.59, 1), (10.01, 10.01, 0.60, 0), (10.0, 10.01, 0.59, 0), (10.01, 10.0, 0.59, 0)])
def test_very_wide_line_space(check, metal, width, run, space, expected):
    counts = check(facing(METALS[metal], width, 20.0, space, run=run))[1]
    assert only(counts, f"{metal}.f", expected)


@pytest.mark.parametrize("width, run, space, expected", [
    (5.01, 50.01, 4.99, 1), (5.01, 50.01, 5.0, 0), (5.0, 50.01, 4.99, 0), (5.01, 50.0, 4.99, 0)])
def test_topmetal2_wide_line_space(check, width, run, space, expected):
    counts = check(facing(METALS["TM2"], width, 60.0, space, neighbour=2.0, run=run))[1]
    assert only(counts, "TM2.bR", expected)


def test_two_wide_lines_count_once(check):
    layer = METALS["M3"]
    assert only(check([[layer, [0, 0, 0.5, 3]], [layer, [0.7, 0, 1.2, 3]]])[1], "M3.e", 1)


def test_notch_in_a_wide_line(check):
    layer = METALS["M2"]
    comb = [[layer, [0, 0, 3, 0.5]], [layer, [0, 0, 0.5, 3]], [layer, [0.7, 0, 1.2, 3]]]
    assert only(check(comb)[1], "M2.e", 1)


def test_other_layers_ignored(check):
    assert only(check(facing([126, 0], 20.0, 60.0, 0.1, neighbour=2.0))[1], "LU.b", 0)


# substrate-tie reach

TIE = [[ACTIVE, [0, 0, 1, 1]], [PSD, [-0.2, -0.2, 1.2, 1.2]], [CONTACT, [0.42, 0.42, 0.58, 0.58]]]


@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.1, 1)])
def test_n_plus_beside_tie(check, gap, expected):
    # The far edge of the N+ area is gap away from the tie's far edge.
    code, counts = check(TIE + [[ACTIVE, [gap, 0, gap + 1, 1]]])
    assert only(counts, "LU.b", expected)
    assert code == expected


@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_n_plus_diagonal_from_tie(check, distance, expected):
    # A square reach would take both: the far corner is only 14.2 um away along each axis.
    corner = 1 + distance / math.sqrt(2)
    assert only(check(TIE + [[ACTIVE, [corner - 0.5, corner - 0.5, corner, corner]]])[1], "LU.b", expected)


def test_every_part_of_a_long_n_plus_area(check):
    assert only(check(TIE + [[ACTIVE, [2, 0, 30, 1]]])[1], "LU.b", 1)


def test_area_uncovered_at_both_ends_counts_once(check):
    assert only(check(TIE + [[ACTIVE, [-30, 2, 31, 3]]])[1], "LU.b", 1)


def test_n_plus_in_a_well_needs_no_tie(check):
    assert only(check(TIE + [[ACTIVE, [40, 0, 41, 1]], [NWELL, [39, -1, 42, 2]]])[1], "LU.b", 0)


def test_p_plus_needs_no_tie(check):
    assert only(check(TIE + [[ACTIVE, [40, 0, 41, 1]], [PSD, [39.8, -0.2, 41.2, 1.2]]])[1], "LU.b", 0)


def test_tie_needs_a_contact(check):
    assert only(check(TIE[:2] + [[ACTIVE, [5, 0, 6, 1]]])[1], "LU.b", 1)


def test_tie_inside_a_well_is_no_substrate_tie(check):
    assert only(check(TIE + [[NWELL, [-1, -1, 2, 2]], [ACTIVE, [5, 0, 6, 1]]])[1], "LU.b", 1)


def test_each_untied_area_counts(check):
    assert only(check([[ACTIVE, [0, 0, 1, 1]], [ACTIVE, [5, 0, 6, 1]]])[1], "LU.b", 2)


def test_clean_layout_passes(check):
    code, counts = check(TIE + [[ACTIVE, [5, 0, 6, 1]], *facing(METALS["M2"], 0.5, 3.0, 0.3)])
    assert code == 0 and only(counts, "LU.b", 0)


# inputs that cannot be read

def test_missing_file_fails(python, tmp_path):
    assert rules(python, tmp_path / "none.gds")[0] == 2


def test_garbled_file_fails(python, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert rules(python, path)[0] == 2


def test_truncated_file_fails(check, python, tmp_path):
    check(facing(METALS["M2"], 0.5, 3.0, 0.3))
    whole = (tmp_path / "case.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    assert rules(python, cut)[0] == 2


def test_two_top_cells_fail(check):
    assert check({"one": facing(METALS["M2"], 0.5, 3.0, 0.3), "two": TIE})[0] == 2

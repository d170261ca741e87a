import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


# values.csv

def test_value_read_from_values_csv():
    values = datasheet.read_values(CASES / "values.csv")
    assert values["convert"] == [("tt", 0.513, "LSB"), ("ss_cold", 0.906, "LSB"), ("ff_hot", 0.488, "LSB")]
    assert values["vcm_level"][1] == ("ff_hot vdd=1.08", 4.8971, "mV")


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nconvert,tt,half,LSB,schematic\n",
    "row,where,value,unit,netlist\nconvert,tt,nan,LSB,schematic\n",
    "row,where,value,unit,netlist\nconvert,tt,0.5,LSB\n",
    "row,where,value,unit\nconvert,tt,0.5,LSB\n",
    "",
])
def test_garbled_values_csv_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


# worst corner

@pytest.mark.parametrize("values", [
    [("tt", 0.5), ("ss_cold", 0.9), ("ff_hot", 0.7)],
    [("ff_hot", 0.7), ("ss_cold", 0.9), ("tt", 0.5)],
])
def test_worst_of_max_row_is_largest(values):
    assert datasheet.worst(values, maximum=2) == ("ss_cold", 0.9)


@pytest.mark.parametrize("values", [
    [("tt", 58.4), ("ss_cold", 57.6), ("ff_hot", 58.1)],
    [("ff_hot", 58.1), ("ss_cold", 57.6), ("tt", 58.4)],
])
def test_worst_of_min_row_is_smallest(values):
    assert datasheet.worst(values, minimum=57) == ("ss_cold", 57.6)


@pytest.mark.parametrize("values", [
    [("tt", -0.008), ("ff_hot", 0.006)],
    [("ff_hot", 0.006), ("tt", -0.008)],
])
def test_worst_of_two_sided_row_is_nearest_a_bound(values):
    assert datasheet.worst(values, minimum=-0.01, maximum=0.01) == ("tt", -0.008)


def test_worst_from_case_file():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.worst(values["convert"], maximum=2)[0] == "ss_cold"
    assert datasheet.worst(values["sndr"], minimum=57)[0] == "ss_cold"


def test_worst_without_values_or_limit_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst([], maximum=1)
    with pytest.raises(DatasheetError):
        datasheet.worst([("tt", 1.0)])


# bench logs

def write_log(tmp_path, text, bench="convert", corner="tt"):
    folder = tmp_path / "signoff" / "adc" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_bench_figure_read(tmp_path):
    write_log(tmp_path, "supply_current = -5e-06 from= 1 to= 2\nsupply_uw = 6.75\nreference_uw = 39.4\n")
    figures = datasheet.bench_figures(tmp_path, "adc", "convert", "tt", ["supply_uw", "reference_uw"])
    assert figures == {"supply_uw": 6.75, "reference_uw": 39.4}


def test_missing_bench_figure_fails(tmp_path):
    write_log(tmp_path, "supply_uw = 6.75\n")
    with pytest.raises(DatasheetError, match="reference_uw"):
        datasheet.bench_figures(tmp_path, "adc", "convert", "tt", ["supply_uw", "reference_uw"])


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing file"):
        datasheet.bench_figures(tmp_path, "adc", "wakeup", "tt", ["energy_in_run_pj"])


# model and wake-up files

def test_model_csv_read():
    data = datasheet.read_csv_columns(CASES / "dnl_worst.csv", ["code", "dnl_lsb", "inl_lsb"], 1000)
    assert data["code"][0] == 1 and data["code"][-1] == 1022
    assert len(data["dnl_lsb"]) == 1022


@pytest.mark.parametrize("text", [
    "code,inl_lsb,dnl_lsb\n1,0,0\n2,0,0\n",
    "code,dnl_lsb,inl_lsb\n1,0,0\n",
    "code,dnl_lsb,inl_lsb\n1,0,0\n2,x,0\n",
    "code,dnl_lsb,inl_lsb\n1,0,0\n2,inf,0\n",
])
def test_garbled_model_csv_fails(tmp_path, text):
    path = tmp_path / "dnl_worst.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_csv_columns(path, ["code", "dnl_lsb", "inl_lsb"])


def test_wave_column_missing_fails(tmp_path):
    path = tmp_path / "wakeup_waves.txt"
    path.write_text(" time v(enable) v(valid)\n 0 0 0\n 1e-9 1.2 0\n")
    with pytest.raises(DatasheetError, match="xadc.vcm"):
        datasheet.read_waves(path, ["time", "v(enable)", "v(xadc.vcm)"])


def test_plots_from_case_files(tmp_path):
    dnl = datasheet.read_csv_columns(CASES / "dnl_worst.csv", ["code", "dnl_lsb", "inl_lsb"], 1000)
    spectrum = datasheet.read_csv_columns(CASES / "spectrum_fs2.csv", ["frequency_hz", "power_dbfs"], 16)
    waves = datasheet.read_waves(CASES / "wakeup_waves.txt",
                                 ["time", "v(enable)", "v(xadc.vcm)", "v(xadc.topp)", "v(xadc.topn)", "v(valid)"])
    datasheet.plot_linearity(tmp_path / "linearity.png", dnl, "ss_cold")
    datasheet.plot_spectrum(tmp_path / "spectrum.png", spectrum, "ss_cold")
    datasheet.plot_wakeup(tmp_path / "wakeup.png", waves, "tt")
    for name in ("linearity", "spectrum", "wakeup"):
        size = (tmp_path / f"{name}.png").stat().st_size
        assert 5_000 < size < datasheet.LARGEST_PNG


# VCD

VCD = """$timescale 1ps $end
$scope module timing_tb $end
$var reg 1 ! clk $end
$var wire 1 " valid $end
$var wire 11 # dac [10:0] $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
x"
bx #
$end
#31250
1!
0"
b100000 #
#62500
0!
#93750
1!
b10000100000 #
#125000
0!
#156250
1!
1"
#187500
0!
#218750
1!
0"
"""


def test_vcd_known_edges(tmp_path):
    path = tmp_path / "timing.vcd"
    path.write_text(VCD)
    changes = datasheet.read_vcd(path)
    assert [time for time, level in changes["clk"] if level == 1] == [31.25, 93.75, 156.25, 218.75]
    assert changes["valid"][0] == (0.0, None)
    assert changes["dac"][-1] == (93.75, 0b10000100000)
    assert datasheet.clock_period(changes) == pytest.approx(62.5)


def test_conversion_starts_sixteen_cycles_before_valid(tmp_path):
    path = tmp_path / "timing.vcd"
    path.write_text(VCD.replace("#218750\n1!\n0\"\n", "#218750\n1!\n0\"\n#250000\n1\"\n"))
    starts, period = datasheet.conversion_starts(datasheet.read_vcd(path))
    assert period == pytest.approx(62.5)
    assert starts == pytest.approx([156.25 - 1000, 250 - 1000])


def test_vcd_without_definitions_fails(tmp_path):
    path = tmp_path / "timing.vcd"
    path.write_text("$timescale 1ps $end\n#0\n")
    with pytest.raises(DatasheetError):
        datasheet.read_vcd(path)


# figure table from a small run

LIMITS = """kind = "models"
kit = "nokit"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[spec]]
name = "convert"
figure = "convert.max_error_lsb"
max = 2
unit = "LSB"
about = "eight conversions"
[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 57
unit = "dB"
about = "tone"
[[spec]]
name = "sndr_58"
figure = "model.sndr_db"
min = 58
unit = "dB"
stretch = true
about = "tone"
"""

CONFIG = """include = "signoff/adc.limits.toml"
[[spec]]
name = "noise"
figure = "comparator_noise.sigma_mv"
max = 0.5
unit = "mV"
about = "noise"
"""

CDAC_LIMITS = """kind = "analog"
kit = "nokit"
[[spec]]
name = "lsb_parasitic"
figure = "cdac.p_units"
max = 0.5
unit = "unit"
about = "p"
"""

COMPARATOR_CONFIG = """kind = "analog"
kit = "nokit"
[[spec]]
name = "decision"
figure = "comparator.decision_ns"
max = 10
unit = "ns"
about = "decision"
"""


def drawn_run(build, cell, row, value, unit):
    """The build folder of a drawn block's own configuration, its one row met."""
    folder = build / "signoff" / cell
    (folder / "spec" / cell / "tt").mkdir(parents=True)
    (folder / "spec" / cell / "tt" / "cells.spice").write_text(
        f"* The cells of bench {cell}\n* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n")
    (folder / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\n{row},tt,{value},{unit},layout\n")
    (folder / "spec" / "table.md").write_text("| Row |\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {"spec": {
        "items": [{"name": row, "status": "pass", "text": f"{value} {unit}"}],
        "figures": {f"spec.{row}": {"value": value}}, "notes": []}}}))


def make_run(tmp_path, convert_figure=0.906):
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    (project / "signoff" / "adc.limits.toml").write_text(LIMITS)
    (project / "signoff" / "adc.toml").write_text(CONFIG)
    (project / "signoff" / "cdac.limits.toml").write_text(CDAC_LIMITS)
    (project / "signoff" / "cdac.toml").write_text('include = "signoff/cdac.limits.toml"\n')
    (project / "signoff" / "pending").write_text(
        "adc:spec:sndr   The model is not built yet.\nmodel   The model is not built yet.\n")

    build = project / "build"
    adc = build / "signoff" / "adc"
    (adc / "spec" / "convert" / "tt").mkdir(parents=True)
    (adc / "spec" / "convert" / "tt" / "cells.spice").write_text(
        "* The cells of bench convert\n* cdac, extracted by Magic\n.subckt cdac a b\n.ends\n"
        "* sampler\n.subckt sampler a b\n.ends\n")
    (adc / "spec" / "comparator_noise" / "tt").mkdir(parents=True)
    (adc / "spec" / "comparator_noise" / "tt" / "cells.spice").write_text(
        "* comparator\n.subckt comparator a b\n.ends\n")
    (adc / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nconvert,tt,0.513,LSB,schematic\nconvert,ss_cold,0.906,LSB,schematic\n"
        "noise,tt,0.62,mV,schematic\n")
    (adc / "spec" / "table.md").write_text("| Row |\n")
    (adc / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {
        "items": [
            {"name": "convert", "status": "pass", "text": "0.906 LSB (at most 2) at ss_cold"},
            {"name": "sndr", "status": "fail", "text": "there is no [[bench]] named model yet",
             "pending": "The model is not built yet."},
            {"name": "noise", "status": "fail", "text": "0.62 mV (at most 0.5) at tt"},
        ],
        "figures": {"spec.convert": {"value": convert_figure}, "spec.noise": {"value": 0.62}},
        "notes": ["stretch row sndr_58, not measured: there is no [[bench]] named model yet"]}}}))

    drawn_run(build, "cdac", "lsb_parasitic", 0.15, "unit")
    (project / "signoff" / "comparator.toml").write_text(COMPARATOR_CONFIG)
    drawn_run(build, "comparator", "decision", 2.1, "ns")
    return project, build


def test_figure_rows_of_a_small_run(tmp_path):
    project, build = make_run(tmp_path)
    rows = {row["name"]: row for row in datasheet.figure_rows(build, project)}

    assert (rows["convert"]["where"], rows["convert"]["value"]) == ("ss_cold", 0.906)
    assert rows["convert"]["source"] == "schematic, extracted cdac"
    assert rows["convert"]["status"] == "met" and rows["convert"]["locked"]

    assert rows["sndr"]["source"] == "model"
    assert rows["sndr"]["status"] == "pending"
    assert rows["sndr"]["reason"] == "The model is not built yet."
    assert rows["sndr_58"]["status"] == "not measured (stretch)"

    assert rows["noise"]["source"] == "schematic" and not rows["noise"]["locked"]
    assert rows["noise"]["status"] == "unmet"
    assert rows["lsb_parasitic"]["source"] == "extracted"
    assert rows["decision"]["source"] == "extracted" and rows["decision"]["status"] == "met"

    table = "\n".join(datasheet.figure_table(rows.values()))
    assert "| `sndr_58` | specification, stretch |" in table
    assert "| ≥ 57 dB |" in table and "| 0.906 | ss_cold |" in table


def test_worst_disagreeing_with_the_report_fails(tmp_path):
    project, build = make_run(tmp_path, convert_figure=0.513)
    with pytest.raises(DatasheetError, match="convert"):
        datasheet.figure_rows(build, project)


def test_missing_report_fails(tmp_path):
    project, build = make_run(tmp_path)
    (build / "signoff" / "cdac" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.figure_rows(build, project)


def test_row_without_status_fails(tmp_path):
    project, build = make_run(tmp_path)
    report = json.loads((build / "signoff" / "adc" / "report.json").read_text())
    report["checks"]["spec"]["notes"] = []
    (build / "signoff" / "adc" / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="sndr_58"):
        datasheet.figure_rows(build, project)


def test_pending_keeps_only_project_items(tmp_path):
    project, _ = make_run(tmp_path)
    assert datasheet.read_pending(project) == [("model", "The model is not built yet.")]


# datasheet text

def test_block_replaced_between_markers():
    text = "head\n" + datasheet.BEGIN.format(run="old run") + "\nold\n" + datasheet.END + "\ntail\n"
    block = [datasheet.BEGIN.format(run="new run"), "new", datasheet.END]
    assert datasheet.replace_block(text, block) == "head\n" + "\n".join(block) + "\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n", datasheet.END + "\n" + datasheet.BEGIN.format(run="x") + "\n"])
def test_block_without_markers_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.replace_block(text, ["x"])


def test_refuses_without_run(tmp_path):
    with pytest.raises(SystemExit, match="RUN"):
        datasheet.main(["--build", str(tmp_path), "--run", " ", "--vcd", str(tmp_path / "timing.vcd"),
                        "--stage", str(tmp_path / "stage")])


# offset from the mismatch draws and the figure of merit

def add_draws(build, convert_offsets, comparator_offsets, step_mv=1.95):
    spec = build / "signoff" / "adc" / "spec"
    for index, offset in enumerate(convert_offsets):
        folder = spec / "convert" / f"tt_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"max_error_lsb = 0.5\noffset_lsb = {offset}\n")
    for index, offset in enumerate(comparator_offsets):
        folder = spec / "comparator_offset" / f"tt_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {offset}\n")
    (spec / "wakeup" / "tt").mkdir(parents=True, exist_ok=True)
    (spec / "wakeup" / "tt" / "post.log").write_text(f"step_1us_settled_mv = {step_mv}\n")
    (spec / "wakeup" / "tt" / "run.log").write_text("energy_in_run_pj = 30.0\nvd_v = 0.3137\n")


def test_offset_comes_from_the_draws(tmp_path):
    project, build = make_run(tmp_path)
    add_draws(build, [1.0, -1.0, 3.0], [3.9, -3.9, 7.8, 0.0])
    lines = datasheet.offset_from_draws(build)
    converter = next(line for line in lines if line.startswith("| converter"))
    assert "| 3 | 1.00 | 2.00 | 6.00 | LSB |" in converter
    comparator = [line for line in lines if line.startswith("| comparator")]
    assert "| 4 | 1.95 | " in comparator[0]
    sigma_mv = float(comparator[0].split("|")[4])
    assert float(comparator[1].split("|")[4]) == pytest.approx(sigma_mv / 1.95, abs=0.06)


def test_offset_without_draws_fails(tmp_path):
    project, build = make_run(tmp_path)
    add_draws(build, [0.4], [3.9, -3.9])
    with pytest.raises(DatasheetError, match="draws"):
        datasheet.offset_from_draws(build)


def test_figure_of_merit_from_power_in_a_run_and_the_model(tmp_path):
    project, build = make_run(tmp_path)
    add_draws(build, [0.0, 1.0], [1.0, 2.0])
    values = build / "signoff" / "adc" / "spec" / "values.csv"
    values.write_text(values.read_text() + "sndr,tt,59.78,dB,model\nsndr,ff_hot,59.0,dB,model\n")
    text = datasheet.figure_of_merit(build)[0]
    # ENOB 9.64, 30 pJ / 2^9.64 = 37.6 fJ
    assert "ENOB of 9.64" in text and "38 fJ" in text
    # the wakeup testbench's own input, as its run printed it
    assert text.count("at vd = 0.31 V") == 2


def test_figure_of_merit_without_the_wakeup_input_fails(tmp_path):
    project, build = make_run(tmp_path)
    add_draws(build, [0.0, 1.0], [1.0, 2.0])
    (build / "signoff" / "adc" / "spec" / "wakeup" / "tt" / "run.log").write_text("energy_in_run_pj = 30.0\n")
    with pytest.raises(DatasheetError, match="vd_v"):
        datasheet.figure_of_merit(build)


def test_wakeup_input_differing_between_corners_fails():
    figures = {"tt": {"vd_v": 0.3137}, "ss_cold": {"vd_v": 0.3137}, "ff_hot": {"vd_v": -0.5}}
    assert datasheet.wakeup_input(figures, ["tt", "ss_cold"]) == 0.3137
    with pytest.raises(DatasheetError, match="differs"):
        datasheet.wakeup_input(figures, ["tt", "ss_cold", "ff_hot"])


def test_figure_of_merit_without_a_model_run_fails(tmp_path):
    project, build = make_run(tmp_path)
    add_draws(build, [0.0, 1.0], [1.0, 2.0])
    with pytest.raises(DatasheetError, match="SNDR"):
        datasheet.figure_of_merit(build)

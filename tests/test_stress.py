import subprocess
import sys
from pathlib import Path

import pytest

from measure import stress

ROOT = Path(__file__).resolve().parent.parent

CELL = """* two devices
.subckt buffer in out top vdda vssa
xm_n mid in vssa vssa sg13_lv_nmos w=1u l=0.13u $ comment with vdda
xm_p mid in vdda vdda sg13_lv_pmos
+ w=2u l=0.13u
xm_pass out mid top vssa sg13_lv_nmos w=1u l=0.13u
xr_load out vssa vssa rppd w=0.5u l=10u b=0
.ends buffer
"""

DECK = """bench
xone a b t vdda vssa buffer
* xtwo c d e vdda vssa buffer
"""


def test_reads_ports_and_transistors_only():
    ports, transistors = stress.subcircuit(CELL, "buffer")
    assert ports == ["in", "out", "top", "vdda", "vssa"]
    assert [t[0] for t in transistors] == ["xm_n", "xm_p", "xm_pass"]
    assert transistors[1] == ("xm_p", "mid", "in", "vdda")


def test_gate_pairs_are_unique_and_skip_shorted_terminals():
    _, transistors = stress.subcircuit(CELL, "buffer")
    assert stress.gate_pairs(transistors) == [("in", "mid"), ("in", "vssa"), ("in", "vdda"), ("mid", "out"), ("mid", "top")]
    assert stress.gate_pairs([("xm_cap", "vssa", "g", "vssa")]) == [("g", "vssa")]


def test_channel_pairs():
    _, transistors = stress.subcircuit(CELL, "buffer")
    assert stress.channel_pairs(transistors) == [("mid", "vssa"), ("mid", "vdda"), ("out", "top")]
    assert stress.channel_pairs([("xm_cap", "vssa", "g", "vssa")]) == []


def test_nets_map_to_the_testbench():
    ports, _ = stress.subcircuit(CELL, "buffer")
    connections = ["a", "b", "t", "vdda", "vssa"]
    assert stress.bench_net("out", "xone", ports, connections) == "b"
    assert stress.bench_net("mid", "xone", ports, connections) == "xone.mid"
    assert stress.bench_net("vssa", "xone", ports, connections) == "vssa"


def test_block_covers_each_instance_and_both_figures():
    lines = stress.block(CELL, DECK, "buffer")
    assert lines[0] == stress.BEGIN and lines[-1] == stress.END
    gate = [line for line in lines if line.startswith("let stress = (")]
    channel = [line for line in lines if line.startswith("let vds = (")]
    assert len(gate) == 5 and len(channel) == 3
    assert "abs(v(b)-v(t))" in channel[-1]
    assert "abs(v(xone.mid)-v(vssa))" in channel[0]


@pytest.mark.parametrize("text, name", [(CELL, "missing"), (".subckt empty a\n.ends\n", "empty")])
def test_nothing_to_judge_fails(text, name):
    with pytest.raises(ValueError):
        stress.subcircuit(text, name)


def test_wrong_node_count_fails():
    with pytest.raises(ValueError, match="ports"):
        stress.block(CELL, "bench\nxone a b t vdda buffer\n", "buffer")


def test_deck_without_instance_fails():
    with pytest.raises(ValueError):
        stress.block(CELL, "bench\n", "buffer")


def test_sampler_testbench_is_up_to_date():
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "stress.py"), "--check"])
    assert run.returncode == 0


def test_sampler_testbench_judges_every_device_of_both_samplers():
    _, transistors = stress.subcircuit((ROOT / "cells" / "sampler.spice").read_text(), "sampler")
    deck = (ROOT / "benches" / "sampler.sp").read_text()
    for instance in ("xsamplep", "xsamplen"):
        for name in ("sg", "sx", "tx", "lx"):
            assert f"v({instance}.{name})" in deck
    assert len(transistors) > 90
    assert 'echo "stress_ratio = $&stress_ratio"' in deck
    assert 'echo "vds_ratio = $&vds_ratio"' in deck

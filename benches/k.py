#!/usr/bin/env python3
"""K of the LSB array, measured on the core against the logic's K."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.figures import read_figures  # noqa: E402
from measure.weights import k_from_responses, logic_k  # noqa: E402

# The samplers sit on the array as in a conversion (sampling and reset switches
# off), so the reset switches' drains and the samplers' plate switches load the
# nodes as they do in the converter. Every MSB plate of a side is driven by one
# AC source and every LSB plate by another; the top-node responses to the two
# give the weight of one LSB-array unit against one MSB unit.
DECK = """k testbench: LSB-array weight on the core
.include {header}
.include {netlist}

vsupply vdda 0 {{vdd}}
vcommon vcm 0 0.6
vhalf half 0 0.5
vinput_p vinp 0 0.5
vinput_n vinn 0 0.5
vsample sample 0 0
vreset reset 0 0
vpower pd 0 0

vmsb_p msb_p 0 dc 0 ac 0
vlsb_p lsb_p 0 dc 0 ac 0
vmsb_n msb_n 0 dc 0 ac 0
vlsb_n lsb_n 0 dc 0 ac 0

xdac topp lsbp msb_p msb_p msb_p msb_p msb_p lsb_p lsb_p lsb_p lsb_p lsb_p lsb_p
+ topn lsbn msb_n msb_n msb_n msb_n msb_n lsb_n lsb_n lsb_n lsb_n lsb_n lsb_n 0 cdac
xsamplep vinp msb_p msb_p msb_p msb_p msb_p topp lsbp vcm half sample reset pd vdda 0 sampler
xsamplen vinn msb_n msb_n msb_n msb_n msb_n topn lsbn vcm half sample reset pd vdda 0 sampler

.control
set num_threads=1
option klu=0

alter vmsb_p acmag=1
alter vmsb_n acmag=1
ac lin 1 1meg 1meg
let msb_p = real(v(topp))
let msb_n = real(v(topn))
echo "msb_response_p = $&msb_p"
echo "msb_response_n = $&msb_n"

alter vmsb_p acmag=0
alter vmsb_n acmag=0
alter vlsb_p acmag=1
alter vlsb_n acmag=1
ac lin 1 1meg 1meg
let lsb_p = real(v(topp))
let lsb_n = real(v(topn))
echo "lsb_response_p = $&lsb_p"
echo "lsb_response_n = $&lsb_n"
.endc
.end
"""


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    deck = work / "k.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "k.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*Error", run.stdout + run.stderr, re.MULTILINE):
        print("the k deck failed, see k.log", file=sys.stderr)
        return 1

    names = [f"{kind}_response_{side}" for kind in ("msb", "lsb") for side in ("p", "n")]
    figures = read_figures(run.stdout, names)
    measured = {side: k_from_responses(figures[f"lsb_response_{side}"], figures[f"msb_response_{side}"]) for side in "pn"}
    logic = logic_k((ROOT / "rtl" / "sar_k_pkg.sv").read_text())

    for side in "pn":
        print(f"k_{side} = {measured[side]:.6f}")
    print(f"k_logic = {logic:.6f}")
    print(f"k_error = {max(abs(logic - value) for value in measured.values()):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

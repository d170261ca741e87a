"""Transistor decks that set the model's parameters at one corner."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MSB_GROUPS = ["16", "8", "4", "2", "1"]
LSB_GROUPS = ["l32", "l16", "l8", "l4", "l2", "l1"]
GROUPS = MSB_GROUPS + LSB_GROUPS

# The floating top and LSB nodes get 1 Tohm to their reset levels as a DC path, which
# changes a 1 MHz response by 3e-8. The operating point still falls back to
# a transient one, about 4 s a run.
CORE = """vhalf half 0 0.5
rhold_tp topp vcm 1e12
rhold_lp lsbp half 1e12
rhold_tn topn vcm 1e12
rhold_ln lsbn half 1e12
xdac topp lsbp p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1
+ topn lsbn n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 0 cdac
xsamplep vinp p16 p8 p4 p2 p1 topp lsbp vcm half sample reset pd vdda 0 sampler
xsamplen vinn n16 n8 n4 n2 n1 topn lsbn vcm half sample reset pd vdda 0 sampler
"""


def run_deck(work, name, text, timeout=600):
    """Run one deck in work and return its output; a failed run raises RuntimeError."""
    deck = Path(work) / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True, timeout=timeout)
    output = run.stdout + run.stderr
    (Path(work) / f"{name}.log").write_text(output)
    if run.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise RuntimeError(f"the {name} deck failed, see {name}.log")
    return output


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n"


# Bit weights
# One AC source a plate group and side; the P and N groups of the same bit
# are driven together, as in the k testbench. The top and LSB nodes'
# responses to each group give the two-node model of each side.
# The sampler's floating boost nodes leave no DC path, and every AC run fell back
# to a transient operating point. A 1 Tohm shunt on every node halves the deck's
# time and moves no response in its sixth digit.
def weights_deck(header, netlist):
    sources = "".join(f"vplate_p{group} p{group} 0 dc 0 ac 0\nvplate_n{group} n{group} 0 dc 0 ac 0\n" for group in GROUPS)
    runs = []
    for group in GROUPS:
        runs.append(
            f"alter vplate_p{group} acmag=1\nalter vplate_n{group} acmag=1\nac lin 1 1meg 1meg\n"
            + "".join(f"let r = real(v({node}))\necho \"{node}_{group} = $&r\"\n" for node in ("topp", "lsbp", "topn", "lsbn"))
            + f"alter vplate_p{group} acmag=0\nalter vplate_n{group} acmag=0\n"
        )
    return (
        "model weights: top and LSB node responses to each plate group on the core\n"
        + includes(header, netlist)
        + "vsupply vdda 0 {vdd}\nvcommon vcm 0 0.6\nvinput_p vinp 0 0.5\nvinput_n vinn 0 0.5\n"
        + "vsample sample 0 0\nvreset reset 0 0\nvpower pd 0 0\n"
        + sources
        + CORE
        + ".control\nset num_threads=1\noption klu=0 rshunt=1e12\n"
        + "".join(runs)
        + ".endc\n.end\n"
    )


def weight_names():
    return [f"{node}_{group}" for group in GROUPS for node in ("topp", "lsbp", "topn", "lsbn")]


# Sampler distortion
# A tone near fs/2 drives both samplers on the array through the pins' 50 ohm.
# Each conversion tracks and samples as in the logic's cycle table (reset
# falls 218.75 ns after the conversion begins, the samplers open 31.25 ns
# later), and the plate difference 2 ns after the reset edge is read back.
SAMPLER_POINTS = 16
SAMPLER_CYCLES = 7  # tone periods in the record, 437.5 kHz at 1 MS/s
SAMPLER_PERIOD = 1e-6
SAMPLER_DELAY = 2e-9
SAMPLER_FIRST = 0.5e-6


def sampler_times():
    begin = [SAMPLER_FIRST + k * SAMPLER_PERIOD for k in range(SAMPLER_POINTS)]
    return [t + 218.75e-9 + SAMPLER_DELAY for t in begin]


# The supply ramps from zero and the transient starts with uic, because the
# samplers' operating point failed at ff_hot with the boosts and their
# power-down holds in place.
def sampler_deck(header, netlist, amplitude):
    frequency = SAMPLER_CYCLES / (SAMPLER_POINTS * SAMPLER_PERIOD)
    reset = "vreset reset 0 pulse(0 {vdd} %.4gn 100p 100p %.4gn %.4gn)\n" % (SAMPLER_FIRST * 1e9 - 100, 318.75 - 0.1, SAMPLER_PERIOD * 1e9)
    sample = "vsample sample 0 pulse(0 {vdd} %.4gn 100p 100p %.4gn %.4gn)\n" % (SAMPLER_FIRST * 1e9 + 31.25, 218.75 - 0.1, SAMPLER_PERIOD * 1e9)
    reads = "".join(
        f'meas tran sampled_{k} find sampled at={t:.6e}\necho "sampled_{k} = $&sampled_{k}"\n'
        for k, t in enumerate(sampler_times())
    )
    stop = (SAMPLER_FIRST + SAMPLER_POINTS * SAMPLER_PERIOD) * 1e9
    return (
        "model sampler: plate difference at the sampling instant on a tone near fs/2\n"
        + includes(header, netlist)
        + "vsupply vdda 0 pwl(0 0 20n {vdd})\nvcommon vcm 0 0.6\nvpower pd 0 0\n"
        + f"vtone_p tone_p 0 sin(0.5 {amplitude / 2:.6f} {frequency:.6e})\n"
        + f"vtone_n tone_n 0 sin(0.5 {-amplitude / 2:.6f} {frequency:.6e})\n"
        + "rpin_p tone_p vinp 50\nrpin_n tone_n vinn 50\n"
        + reset
        + sample
        + CORE
        + ".control\nset num_threads=1\nsave v(p16) v(n16)\n"
        + f"tran 1n {stop:.1f}n 0 2n uic\n"
        + "let sampled = v(p16) - v(n16)\n"
        + reads
        + ".endc\n.end\n"
    )


# DAC settling
# The drivers on the array with the starting pattern, then the first
# decision's step (16-unit plate to VSS, 8-unit plate to VREF on P, the
# complement on N) and the top-node difference every 0.5 ns up to 14 ns later,
# against its value 500 ns later.
SETTLING_STEP = 300e-9
SETTLING_WINDOW = 31.25e-9
SETTLING_TIMES = [k * 0.5e-9 for k in range(2, 29)]  # 1 ns to 14 ns after the step


def settling_deck(header, netlist):
    step = SETTLING_STEP * 1e9

    def bit(name, before, after):
        if before == after:
            return f"vd{name} d{name} 0 {'{vdd}' if before else 0}\n"
        low, high = ("{vdd}", "0") if before else ("0", "{vdd}")
        return f"vd{name} d{name} 0 pwl(0 {low} {step}n {low} {step + 0.1}n {high})\n"

    pattern = {10: (1, 0), 9: (0, 1), 8: (0, 0), 7: (0, 0), 6: (0, 0), 5: (1, 1), 4: (0, 0), 3: (0, 0), 2: (0, 0), 1: (0, 0), 0: (0, 0)}
    bits = "".join(bit(name, *levels) for name, levels in pattern.items())
    before = (SETTLING_STEP - 1e-9) * 1e9
    final = (SETTLING_STEP + 500e-9) * 1e9
    samples = "".join(
        f"meas tran after_{k} find difference at={(SETTLING_STEP + time) * 1e9:.3f}n\n"
        f'echo "top_after_{k} = $&after_{k}"\n'
        for k, time in enumerate(SETTLING_TIMES)
    )
    return (
        "model settling: top-node difference after the largest decision step\n"
        + includes(header, netlist)
        + "vsupply vdda 0 {vdd}\nvreference vref_source 0 {vref}\nrreference vref_source vref 50\ncwire vref 0 150f\n"
        + "vcommon vcm 0 0.6\nvinput_p vinp 0 0.5\nvinput_n vinn 0 0.5\nvpower pd 0 0\nvpark park 0 0\nvsample sample 0 0\n"
        + "vreset reset 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)\n"
        + bits
        + CORE
        + "xdrive d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample park pd\n"
        + "+ p16 p8 p4 p2 p1 pl32 pl16 pl8 pl4 pl2 pl1\n"
        + "+ n16 n8 n4 n2 n1 nl32 nl16 nl8 nl4 nl2 nl1 vref vdda 0 dac_driver\n"
        + ".control\nset num_threads=1\nsave v(topp) v(topn)\n"
        + f"tran 0.1n {final + 10:.1f}n 0 0.5n\n"
        + "let difference = v(topp) - v(topn)\n"
        + f"meas tran before find difference at={before:.3f}n\n"
        + samples
        + f"meas tran settled find difference at={final:.3f}n\n"
        + 'echo "top_before = $&before"\necho "top_settled = $&settled"\n'
        + ".endc\n.end\n"
    )


# Comparator noise
# The comparator's own noise deck is run as it stands, with the corner's
# header and netlist in place of its cell include.
def comparator_noise_deck(header, netlist):
    text = (ROOT / "benches" / "comparator_noise.sp").read_text()
    line = ".include $ROOT/cells/comparator.spice"
    if line not in text:
        raise RuntimeError("the comparator noise deck no longer includes its cell as expected")
    return text.replace(line, includes(header, netlist).rstrip("\n"))

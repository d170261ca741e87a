#!/usr/bin/env python3
"""Real-number model of the converter at one corner: DNL over mismatch draws, SNDR and K."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.array import settling_tau, two_node_side  # noqa: E402
from measure.figures import read_figures  # noqa: E402
from measure.spectrum import coherent_spectrum, harmonic_fit, spectrum_dbfs  # noqa: E402
from measure.transitions import (  # noqa: E402
    code_transitions,
    corrected_code,
    linearity,
    node_thresholds,
    raw_intervals,
    threshold_slope,
)
from measure.weights import FRACTION_BITS, k_from_responses, logic_k  # noqa: E402
from model import decks  # noqa: E402

DRAWS = 100
DNL_LIMIT = 0.8
UNIT_SIGMA = 0.01 / math.sqrt(10.0 * 10.0)  # kit: 1% / sqrt(area in um^2), 10 um x 10 um unit
UNIT_FARAD = 1.5e-15 * 100 + 40e-18 * 40  # 1.5 fF/um^2 and 40 aF/um of perimeter
FULL_SCALE = 1.0
TONE_DBFS = -0.5
TONE_POINTS = 4096
SAMPLE_RATE = 1e6
TONE_CYCLES = {"fs10": 409, "fs2": 2047}
RAMP_LIMIT = 1.06
RAMP_POINTS = 1060
SEARCH_PASSES = 6
MODEL_SOURCES = ["rtl/sar_k_pkg.sv", "rtl/sar_logic.sv", "model/adc_model.sv", "model/model_tb.sv"]


def compile_model(work):
    target = work / "model.vvp"
    run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(target)] + [str(ROOT / source) for source in MODEL_SOURCES],
        capture_output=True,
        text=True,
    )
    if run.returncode != 0:
        raise RuntimeError("the model did not compile:\n" + run.stdout + run.stderr)
    return target


def convert(vvp, work, params, inputs, name, residues=False):
    """Convert the differential inputs with the model and the logic; returns codes, raws and residues."""
    input_path = work / f"{name}.inputs"
    code_path = work / f"{name}.codes"
    np.savetxt(input_path, np.asarray(inputs, dtype=float), fmt="%.12e")
    command = ["vvp", "-n", str(vvp), f"+params={params}", f"+inputs={input_path}", f"+codes={code_path}"]
    if residues:
        command.append("+residues")
    run = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or "ERROR" in run.stdout + run.stderr:
        raise RuntimeError(f"the model run {name} failed:\n" + run.stdout + run.stderr)
    table = np.loadtxt(code_path, ndmin=2)
    if table.shape[0] != len(inputs) or table.shape[1] != (13 if residues else 2):
        raise RuntimeError(f"the model run {name} gave {table.shape[0]} conversions for {len(inputs)} inputs")
    return table[:, 0].astype(int), table[:, 1].astype(int), table[:, 2:]


def write_params(path, values, note):
    lines = [
        "# adc_model parameters: one 'name value' a line, '#' starts a comment",
        "# capacitances in units of one unit cap of the 16-unit MSB group, voltages in V, settling_tau in ns",
        f"# {note}",
    ]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# Transistor part


def array_values(work, values, seconds):
    """Capacitances of both sides from the weights deck, and the plates' settling."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    start = time.time()
    output = decks.run_deck(work, "weights", decks.weights_deck(header, netlist))
    responses = read_figures(output, decks.weight_names())
    sides = {}
    for side in "pn":
        top = {group: responses[f"top{side}_{group}"] for group in decks.GROUPS}
        lsb = {group: responses[f"lsb{side}_{group}"] for group in decks.GROUPS}
        sides[side] = two_node_side(top, lsb)
        for group, weight in sides[side].unit_weights.items():
            values[f"{'msb' + group if group[0] != 'l' else 'lsb' + group[1:]}_{side}"] = weight
        values[f"bridge_{side}"] = 1.0
        values[f"coupling_{side}"] = sides[side].link - 1.0
        values[f"lsb_parasitic_{side}"] = sides[side].lsb_parasitic
        values[f"top_parasitic_{side}"] = sides[side].top_parasitic
    seconds["weights"] = time.time() - start

    start = time.time()
    output = decks.run_deck(work, "settling", decks.settling_deck(header, netlist))
    names = [f"top_after_{k}" for k in range(len(decks.SETTLING_TIMES))]
    figures = read_figures(output, names + ["top_before", "top_settled"])
    samples = [(time, figures[name]) for time, name in zip(decks.SETTLING_TIMES, names)]
    tau = settling_tau(figures["top_before"], samples, figures["top_settled"], decks.SETTLING_WINDOW)
    values["settling_tau"] = tau * 1e9
    seconds["settling"] = time.time() - start

    values["unit_farad"] = UNIT_FARAD
    values["temperature"] = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    values["vref"] = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    return sides


def characterise_array(work):
    """The parameters that a DC conversion needs: no noise and no sampler distortion."""
    values = {}
    array_values(work, values, {})
    return values


def characterise(work):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    seconds = {}
    values = {}
    sides = array_values(work, values, seconds)

    # K the k testbench's way, on its own deck
    start = time.time()
    sys.path.insert(0, str(ROOT / "benches"))
    import k as k_bench

    output = decks.run_deck(work, "k", k_bench.DECK.format(header=header, netlist=netlist))
    figures = read_figures(output, [f"{kind}_response_{side}" for kind in ("msb", "lsb") for side in "pn"])
    k_measured = {side: k_from_responses(figures[f"lsb_response_{side}"], figures[f"msb_response_{side}"]) for side in "pn"}
    seconds["k"] = time.time() - start

    start = time.time()
    amplitude = FULL_SCALE * 10 ** (TONE_DBFS / 20)
    output = decks.run_deck(work, "sampler", decks.sampler_deck(header, netlist, amplitude))
    names = [f"sampled_{k}" for k in range(decks.SAMPLER_POINTS)]
    figures = read_figures(output, names)
    frequency = decks.SAMPLER_CYCLES / (decks.SAMPLER_POINTS * decks.SAMPLER_PERIOD)
    phases = 2 * math.pi * frequency * np.array(decks.sampler_times())
    fit = harmonic_fit([figures[name] for name in names], phases)
    square, cube = fit.static_coefficients()
    values["sampler_square"] = square
    values["sampler_cube"] = cube
    seconds["sampler"] = time.time() - start

    start = time.time()
    output = decks.run_deck(work, "comparator_noise", decks.comparator_noise_deck(header, netlist))
    figures = read_figures(output, ["sigma_mv", "integration_ns"])
    values["comparator_noise"] = figures["sigma_mv"] * 1e-3
    seconds["comparator_noise"] = time.time() - start

    report = {
        "sides": sides,
        "k_measured": k_measured,
        "sampler": fit,
        "seconds": seconds,
    }
    return values, report


# Model part


class SampledInput:
    """The input that the array samples, v + a2 v^2 + a3 v^3, and its inverse."""

    def __init__(self, square, cube):
        self.square, self.cube = square, cube
        if abs(square) * RAMP_LIMIT * 2 + abs(cube) * 3 * RAMP_LIMIT**2 >= 0.5:
            raise ValueError("the sampler error is too large to invert")

    def __call__(self, value):
        value = np.asarray(value, dtype=float)
        return value + self.square * value**2 + self.cube * value**3

    def inverse(self, sampled):
        sampled = np.asarray(sampled, dtype=float)
        value = sampled.copy()
        for _ in range(20):
            value = value - (self(value) - sampled) / (1 + 2 * self.square * value + 3 * self.cube * value**2)
        return value


def static_linearity(vvp, work, params, k_fixed, sampled):
    """Transitions of the corrected and uncorrected codes from the decision thresholds.

    A ramp of about one input a code finds most decision nodes. Nodes that
    some input reaches but no conversion met are converted at the middle of
    their input range, pass after pass, until the tree is complete. The
    thresholds are linear in the sampled input, and the transitions are
    returned in terms of the input at the pins.
    """
    inputs = np.linspace(-RAMP_LIMIT, RAMP_LIMIT, RAMP_POINTS)
    codes, raws, residues = convert(vvp, work, params, inputs, "ramp", residues=True)
    gain = threshold_slope(sampled(inputs), residues[:, 0])
    thresholds, spread = node_thresholds(sampled(inputs), raws, residues, gain)
    low, high = float(sampled(-RAMP_LIMIT)), float(sampled(RAMP_LIMIT))
    checked = list(zip(codes, raws))
    for search in range(SEARCH_PASSES):
        _, unknown = raw_intervals(thresholds, low, high)
        if not unknown:
            break
        more = sampled.inverse([(start + end) / 2 for _, start, end in unknown])
        codes, raws, residues = convert(vvp, work, params, more, f"search{search}", residues=True)
        found, more_spread = node_thresholds(sampled(more), raws, residues, gain)
        spread = max(spread, more_spread)
        for node, value in found.items():
            if node in thresholds:
                spread = max(spread, abs(thresholds[node] - value))
            else:
                thresholds[node] = value
        checked += list(zip(codes, raws))
    intervals, unknown = raw_intervals(thresholds, low, high)
    if unknown:
        raise RuntimeError(f"{len(unknown)} decision nodes still unmeasured after {SEARCH_PASSES} passes")
    for code, raw in checked:
        if corrected_code(int(raw), k_fixed) != code:
            raise RuntimeError(f"the logic gave code {code} for raw {raw}, the correction gives {corrected_code(int(raw), k_fixed)}")
    corrected = linearity(sampled.inverse(code_transitions(intervals, lambda raw: corrected_code(raw, k_fixed))))
    uncorrected = linearity(sampled.inverse(code_transitions(intervals, lambda raw: corrected_code(raw, 2**FRACTION_BITS))))
    return corrected, uncorrected, spread


def tone(vvp, work, params, name, cycles):
    amplitude = FULL_SCALE * 10 ** (TONE_DBFS / 20)
    inputs = amplitude * np.sin(2 * np.pi * cycles * np.arange(TONE_POINTS) / TONE_POINTS)
    codes, _, _ = convert(vvp, work, params, inputs, name)
    return coherent_spectrum(codes, cycles), codes


def write_plot_data(work, worst, codes):
    """DNL and INL of the worst draw, and the spectrum near fs/2, for the datasheet."""
    with open(work / "dnl_worst.csv", "w") as table:
        table.write("code,dnl_lsb,inl_lsb\n")
        for code in range(1, len(worst.dnl) + 1):
            table.write(f"{code},{worst.dnl[code - 1]:.5f},{worst.inl[code - 1]:.5f}\n")
    power = spectrum_dbfs(codes)
    with open(work / "spectrum_fs2.csv", "w") as table:
        table.write("frequency_hz,power_dbfs\n")
        for index, value in enumerate(power):
            table.write(f"{index * SAMPLE_RATE / len(codes):.1f},{value:.3f}\n")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    began = time.time()
    try:
        values, report = characterise(work)
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: transistor part failed: {error}", file=sys.stderr)
        return 1
    transistor_seconds = time.time() - began

    try:
        vvp = compile_model(work)
        k_fixed = round(logic_k((ROOT / "rtl" / "sar_k_pkg.sv").read_text()) * 2**FRACTION_BITS)

        exact = dict(values, mismatch_sigma=0.0, noise_on=0)
        write_params(work / "exact.params", exact, "no mismatch, no noise")
        (work / "none.inputs").write_text("0\n")
        run = subprocess.run(["vvp", "-n", str(vvp), f"+params={work / 'exact.params'}", "+report_k",
                              f"+inputs={work / 'none.inputs'}", f"+codes={work / 'none.codes'}"],
                             cwd=work, capture_output=True, text=True, timeout=60)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise RuntimeError("the model's K run failed:\n" + run.stdout + run.stderr)
        figures = read_figures(run.stdout, ["k_model_p", "k_model_n"])
        model_k = {side: figures[f"k_model_{side}"] for side in "pn"}

        sampled = SampledInput(values["sampler_square"], values["sampler_cube"])
        began_model = time.time()
        passing, worst_dnl, worst_inl, worst_raw, worst_spread = 0, 0.0, 0.0, 0.0, 0.0
        worst_draw = None
        for draw in range(1, DRAWS + 1):
            params = work / "draw.params"
            write_params(params, dict(values, mismatch_sigma=UNIT_SIGMA, mismatch_seed=draw, noise_on=0),
                         f"mismatch draw {draw}, noise off")
            corrected, uncorrected, spread = static_linearity(vvp, work, params, k_fixed, sampled)
            passing += corrected.worst_dnl < DNL_LIMIT
            if worst_draw is None or corrected.worst_dnl > worst_dnl:
                worst_draw = corrected
            worst_dnl = max(worst_dnl, corrected.worst_dnl)
            worst_inl = max(worst_inl, corrected.worst_inl)
            worst_raw = max(worst_raw, uncorrected.worst_dnl)
            worst_spread = max(worst_spread, spread)
        dnl_seconds = time.time() - began_model

        began_tones = time.time()
        noisy = dict(values, mismatch_sigma=UNIT_SIGMA, mismatch_seed=1, noise_on=1, noise_seed=1)
        write_params(work / "tone.params", noisy, "mismatch draw 1, comparator and kT/C noise on")
        tones = {name: tone(vvp, work, work / "tone.params", name, cycles) for name, cycles in TONE_CYCLES.items()}
        spectra = {name: spectrum for name, (spectrum, _) in tones.items()}
        tone_seconds = time.time() - began_tones
        write_plot_data(work, worst_draw, tones["fs2"][1])
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: model part failed: {error}", file=sys.stderr)
        return 1

    sides = report["sides"]
    worse_side = max("pn", key=lambda side: abs(model_k[side] - report["k_measured"][side]))
    k_model = model_k[worse_side]
    k_error = abs(model_k[worse_side] - report["k_measured"][worse_side])
    worse = min(spectra.values(), key=lambda spectrum: spectrum.sndr_db)
    for side in "pn":
        print(f"note: side {side}: link {sides[side].link:.5f}, p {sides[side].lsb_parasitic:.4f}, "
              f"top parasitic {sides[side].top_parasitic:.4f} units, k measured {report['k_measured'][side]:.6f}, "
              f"k of the fitted array {sides[side].k():.6f}")
    print(f"comparator_noise_mv = {values['comparator_noise'] * 1e3:.4f}")
    print(f"settling_tau_ns = {values['settling_tau']:.4f}")
    print(f"sampler_error_mv = {report['sampler'].residue_rms * 1e3:.4f}")
    print(f"sampler_square = {values['sampler_square']:.6g}")
    print(f"sampler_cube = {values['sampler_cube']:.6g}")
    print(f"dnl_draws_passing = {passing}")
    print(f"dnl_worst_lsb = {worst_dnl:.4f}")
    print(f"inl_worst_lsb = {worst_inl:.4f}")
    print(f"dnl_uncorrected_lsb = {worst_raw:.4f}")
    print(f"threshold_spread_uv = {worst_spread * 1e6:.3g}")
    for name, spectrum in spectra.items():
        print(f"sndr_{name}_db = {spectrum.sndr_db:.3f}")
        print(f"sfdr_{name}_db = {spectrum.sfdr_db:.3f}")
    print(f"sndr_db = {worse.sndr_db:.3f}")
    print(f"sfdr_db = {min(spectrum.sfdr_db for spectrum in spectra.values()):.3f}")
    print(f"enob = {worse.enob:.3f}")
    print(f"k_model = {k_model:.6f}")
    print(f"k_model_error = {k_error:.6f}")
    print(f"transistor_seconds = {transistor_seconds:.1f}")
    for name, value in report["seconds"].items():
        print(f"note: {name} deck {value:.1f} s")
    print(f"dnl_seconds = {dnl_seconds:.1f}")
    print(f"tone_seconds = {tone_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# liven-bridge: 10-bit 1 MS/s SAR ADC macro for IHP SG13G2

liven-bridge is a fully differential charge-redistribution SAR ADC hard macro for the IHP SG13G2 process. It converts at 1 MS/s from a 16 MHz clock with a 1.0 V reference and an input range of ±1.0 V differential around 0.5 V. Each side has a split capacitor DAC whose bridge is a single unit cap_cmim capacitor with no terminating unit, so the LSB array falls a little short of one MSB step. The converter makes 11 decisions (5 in the MSB array, 6 in the LSB array) and the logic weights the LSB bits by a constant K, measured on the extracted array with its samplers, before it rounds to 10 bits. The macro wakes for short bursts and draws almost nothing in power-down.

```
 VINP ─▶ sampler P ─▶ MSB plates P ──┐                ┌── dac_driver ◀── dac[10:0], sample, park, pd
                    top P, LSB P ◀── vcm ── cdac (P, N) │
 VINN ─▶ sampler N ─▶ MSB plates N ──┘                └── (N side inverted)
 vcm_source ◀── pd, vcm_fast            top P, top N ─▶ comparator ─▶ cmp ─▶ sar_logic ─▶ code[9:0], raw[10:0], valid
                                                          ▲ cmp_clk              ▲ clk, rst_n, enable, start
```

## Results

All figures below come from one CI run: `.ci/run` on a fresh clone of commit 5ef2a62 with a copy of the shared documents beside it. Its last lines were `SIGNOFF OPEN cdac` and `SIGNOFF OPEN adc` (not signed off), and it exited 0, because everything that fails is in `signoff/pending`. It took 38.7 minutes of wall time and 233 CPU-minutes on 8 cores. The converter figures are transistor-level simulations with the logic in the loop through d_cosim. The cdac is drawn by `layout/cdac.py`, and every testbench that contains it simulates its extracted netlist (capacitance only). The other blocks are schematics with junction areas and estimated wire loads. DNL and SNDR come from the real-number model, whose parameters are simulated on transistors at the same corner. The worst corner is named where a row runs at all three corners (tt 1.2 V 27 °C, ss_cold 1.08 V −40 °C, ff_hot 1.32 V 125 °C). The datasheet (`doc/datasheet.md`) has every row of the run, made by `make datasheet` from its build folder.

| row | limit | result | worst at | source | status |
|---|---|---|---|---|---|
| eight DC conversions at tt, error after endpoint fit | ±2 LSB | 0.513 LSB | tt | extracted array | met |
| the same at every corner | ±2 LSB | 0.579 LSB | ss_cold | extracted array | met |
| the same over five mismatch draws at tt | ±2 LSB | 0.546 LSB | draw 5 | extracted array | met |
| draws of 100 with \|DNL\| under 0.8 LSB after correction | at least 99 | 100 (worst DNL 0.494 LSB, INL 0.586 LSB) | all three | model | met |
| SNDR, −0.5 dBFS tones near fs/10 and fs/2 | 57 dB | 59.48 dB (SFDR 81.5 dB, ENOB 9.59) | ff_hot | model | met |
| SNDR (stretch) | 58 dB | 59.48 dB | ff_hot | model | met |
| model against transistors on the eight points, mean absolute | 0.5 LSB | 0.125 LSB (one code of eight 1 LSB apart) | ss_cold | model and extracted array | met |
| model's K against K measured on the core, tt | 0.002 | 0.000007 | tt | model | met |
| conversion started 1 µs after enable, against a settled one | 1 LSB | 0.006 LSB | ss_cold | extracted array | met |
| conversion started 300 ns after enable (stretch) | 1 LSB | 0.006 LSB | ss_cold | extracted array | met |
| first conversion of a burst on a −0.5 dBFS tone at fs/2, from enable and after idle | 1 LSB | 0.013 LSB | ss_cold | extracted array | met |
| power-down current, VDDA plus VREF | 2 µA | 1.102 µA | ff_hot | extracted array | met |
| power at 1 MS/s, VDDA plus VREF, tt | 80 µW | 46.3 µW (VDDA 6.9, VREF 39.4) | tt | extracted array | met |
| VCM error at the first sampling instant after enable | 10 mV | 7.72 mV | ss_cold | extracted array | met |
| gate-to-channel voltage of the sampling and reset switches, over VDDA, converting | 1 | 0.986 | ff_hot | extracted array | met |
| the same across power-down edges | 1 | 0.986 | ff_hot | extracted array | met |
| any terminal pair of the sampler's devices, over VDDA | 1 | 1.063 | ss_cold | schematic | unmet, out of reach after three attempts |
| logic's K against K measured on the core | 0.002 | 0.00126 | ss_cold | extracted array | met |
| comparator noise, an estimate from .noise | 0.5 mV | 0.335 mV | ff_hot | schematic | met |
| comparator decision time, 0.5 mV at VCM − 10 mV | 10 ns | 2.58 ns | ss_cold | schematic | met |
| comparator wrong decisions, 0.5 mV to 300 mV | 0 | 0 | all | schematic | met |
| 16-unit plate settling time constant | 3.4 ns | 2.27 ns | ss_cold | schematic | met |
| plate levels in every driver state | 0 errors | 0 | all | schematic | met |
| VCM divider current, fast leg off | 3 µA | 2.80 µA | ff_hot | schematic | met |
| VCM level at both supply ends | 10 mV | 4.90 mV | ff_hot, 1.08 V | schematic | met |
| failed checks of the logic's self-checking testbench | 0 | 0 | | RTL with the model | met |
| outputs unknown after reset | 0 | 0 | | RTL | met |
| route violations of the logic, stock OpenROAD flow at 16 MHz | 0 | 0 | | routed logic | met |
| setup and hold slack, slow and fast corners, 5% derate | 0 ns | 17.15 ns and 0.13 ns | | routed logic | met |
| LU.b and wide-metal spacing on the logic's GDS, the project's own script | 0 | 0 | | routed logic | met |
| LSB-node parasitic p of the drawn cdac | 0.5 unit | 0.166 unit | ff_hot | extracted array | met (project row; the locked row is open, see below) |
| LSB node to top node beyond the bridge, c | ±0.01 unit | 0.0006 unit | ff_hot | extracted array | met |

The drawn cdac passes DRC with no error and LVS (190 devices and 27 ports match), and the project's own LU.b and wide-metal spacing check (`make rules`) finds no violation. signoff does not judge the locked row on p itself, because that row has no written reason for a testbench that does not use the supply, and the array has none. The project row with the same figure and limit stands in, and the locked row is listed in `signoff/pending`. The sampler's all-pairs stress row is unmet after three recorded attempts (`doc/attempts/`), because every static CMOS stage bumps its output beyond a rail when its input moves, and a limit of exactly VDDA over logic nodes leaves no margin. All four planted faults are caught in the CI run: the drivers of the two smallest P-side LSB plates crossed (row driver_levels), the bridge drawn as two units (row k_match), the comparator's integration capacitors left out (row sndr, 56.0 dB at ff_hot) and each decision stored one bit low in the logic (row logic_bench, 58 failed checks).

At the measured K (1.0105 at tt) the correction moves no code: round(32·M + K·L/2) equals the code for K = 1 for every L, so the uncorrected DNL printed beside the corrected one is the same 0.494 LSB. The code at each MSB boundary is about 0.67 LSB wide, because the 11 raw decisions step in 0.505 LSB and the LSB array falls 0.17 LSB short of an MSB step.

Testbench times in the CI run, each on one core with the others beside it: agree 9.4 to 11.6 minutes, convert 9.7 to 10.4, wake_tone 7.9 to 9.1, wakeup 7.5 to 8.4, sampler 4.4 to 4.7, stress_modes 4.5 to 4.6, model 3.1 to 4.1, flow 2.6, dac_driver 1.2 to 1.3, every other testbench under a minute. The four faults took 7.2 minutes after the rows. Alone on an otherwise idle machine, convert took 7.6 minutes at tt (`signoff sim`), and agree, which runs the same transient after about a minute of parameter decks, should take about 8.5 (estimated, not timed alone). The longest runs therefore pass 10 minutes only under the load of the whole run, and the whole run is over the 30-minute aim.

The gain error is −3.04% against a full scale of ±VREF at all three corners, as designed, and the offset is within 0.5 LSB. The comparator's offset over ten mismatch draws at tt is reported and not bound: 16.5 mV (3σ), above the project's own 10 mV stretch target. The crossings of the specification's ranges were run outside CI (`make crossings`) and are recorded in `doc/crossings.md`. Everything still open is listed in `signoff/pending`.

## Timing

One conversion takes 16 clock cycles. A conversion begins at the rising edge at which `start` is seen high, and with `start` held high the next one begins at once.

| edge | reset | park | sample | what happens |
|---|---|---|---|---|
| cycle 0 rising | low (from idle) or high (in a run) | high | low | plates parked at VREF; from idle, the reset boosts recharge while the top and LSB nodes hold their charge |
| cycle 0 falling | high | low | high | tracking starts (187.5 ns), top nodes held at VCM and LSB nodes at half of VREF |
| cycle 3 falling | low | low | high | sampling instant: top and LSB nodes released |
| cycle 4 rising | low | low | low | samplers open, MSB plates take the starting pattern about 2 ns later |
| cycle 4 falling | low | low | low | LSB array leaves its middle setting, comparator clock enabled |
| cycles 5 to 15 rising | low | low | low | decisions 1 to 11, the DAC follows on each falling edge |
| cycle 15 falling | low | low | low | LSB array back to its middle setting |
| next rising | | | | code and raw registered, `valid` high for one cycle |

While the macro is enabled and idle, `park` and `reset` stay high, except that `reset` falls for the high phase of one cycle in every 16 so that the reset boosts stay charged. `vcm_fast` is high for the first 500 ns (8 cycles) after the synchronised release of reset and while a conversion that starts from idle tracks. `pd` follows `enable` with no clock. In power-down the reset switches are open with their boosts charged, small leakers in the sampler take the top and LSB nodes down with VCM, and the switches close about 10 ns after enable.

## Running it

The EDA tools (ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD, KLayout, Magic and netgen) and the sign-off command are expected on the path, with the PDK in `$PDK_ROOT`, the stock OpenROAD flow scripts in `$FLOW_HOME` and a Python with KLayout's module in `$PYTHON_EXE`. Python needs numpy, scipy, pytest and matplotlib (the last for the datasheet's plots).

| command | what it does |
|---|---|
| `make setup convert` | installs the Python packages, builds the logic and the cdac layout, and converts the eight points at typical (`signoff sim signoff/adc.toml convert --corner tt`) |
| `make gds` | draws the cdac and the comparator into build/gds/cdac.gds and build/gds/comparator.gds |
| `make rules` | the project's own check of LU.b and the wide-metal spacing rules on both GDS files |
| `make kpackage` | measures K on the core at tt and writes rtl/sar_k_pkg.sv from it |
| `make crossings` | block testbenches at the crossing corners, outside CI, into doc/crossings.md |
| `make model` | compiles the real-number model with the logic in Icarus (`signoff sim signoff/adc.toml model --corner tt` runs the model testbench) |
| `make logic` | the logic's self-checking testbench around the model, and the reset test |
| `make flow` | the logic through the stock OpenROAD flow at 16 MHz, slow and fast corners, with the project's rule check on its GDS |
| `make datasheet RUN="..." RUN_BUILD=...` | the datasheet's plots and figure table from the build folder of a whole signoff run, named by RUN |
| `make test` | builds the logic and the layouts, runs the rule check and the pytest suite, then `signoff run` on signoff/cdac.toml, signoff/comparator.toml and signoff/adc.toml |

`make test` is what CI runs (`.ci/run`, which also installs the packages). It needs `signoff`, the project's sign-off tool, which runs every testbench at every corner and holds each figure to the specification's limits. Only its last line `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything failing is listed in `signoff/pending`, each with its reason and best figure.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: cdac (generated by cdac_gen.py), sampler, comparator, dac_driver, vcm_source, and adc_core, which only connects them |
| layout/ | cdac.py and comparator.py, which draw the two drawn blocks, rules.py (LU.b and wide-metal spacing) and picture.py, which renders their pictures in doc/ |
| rtl/ | sar_logic.sv, and sar_k_pkg.sv generated by sar_k_gen.py from the k testbench's result at tt |
| model/ | the real-number model of the analog side, its Icarus testbench and the decks that measure its parameters on transistors |
| flow/ | the OpenROAD flow's configuration, constraints and hooks for the logic |
| benches/ | ngspice testbenches and their post-processing |
| measure/ | measurement code (endpoint fit, residue and convergence, K, input load, DNL and INL, spectra, the sampler's stress pairs) with its tests in tests/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners and the report script, outside CI |
| doc/ | datasheet and its plot script, design review, failure log, crossings and the layout picture |

# liven-bridge: 10-bit 1 MS/s SAR ADC macro for IHP SG13G2

liven-bridge is a fully differential charge-redistribution SAR ADC hard macro for the IHP SG13G2 process. It converts at 1 MS/s from a 16 MHz clock with a 1.0 V reference and an input range of ±1.0 V differential around 0.5 V. Each side has a split capacitor DAC whose bridge is a single unit cap_cmim capacitor with no terminating unit, so the LSB array falls a little short of one MSB step. The converter makes 11 decisions (5 in the MSB array, 6 in the LSB array) and the logic weights the LSB bits by a constant K, measured on the extracted array with its samplers, before it rounds to 10 bits. The macro wakes for short bursts and draws almost nothing in power-down.

```
 VINP ─▶ sampler P ─▶ MSB plates P ──┐                ┌── dac_driver ◀── dac[10:0], sample, park, pd
                    top P, LSB P ◀── vcm, half ── cdac  │
 VINN ─▶ sampler N ─▶ MSB plates N ──┘                └── (N side inverted)
 vcm_source ◀── pd, vcm_fast            top P, top N ─▶ comparator ─▶ cmp ─▶ sar_logic ─▶ code[9:0], raw[10:0], valid
                                                          ▲ cmp_clk              ▲ clk, rst_n, enable, start
```

## Results

All figures below come from one CI run: `.ci/run` on a fresh clone of commit ea46a92 with a copy of the shared documents beside it. It exited 0, and its last lines were `SIGNOFF PASS cdac`, `SIGNOFF PASS comparator` and `SIGNOFF OPEN adc` (not signed off), because the one row of the converter that fails, the sampler's stress, is in `signoff/pending`. It took 33.3 minutes of wall time and about 152 CPU-minutes on 8 cores. The converter figures are transistor-level simulations with the logic in the loop through d_cosim. The cdac (`layout/cdac.py`) and the comparator (`layout/comparator.py`) are drawn, and every testbench that contains them simulates their extracted netlists (capacitance only). The samplers, the drivers and the VCM source are schematics with junction areas and estimated wire loads. DNL and SNDR come from the real-number model, whose parameters are simulated on transistors at the same corner. The worst corner is named where a row runs at all three corners (tt 1.2 V 27 °C, ss_cold 1.08 V −40 °C, ff_hot 1.32 V 125 °C). The datasheet (`doc/datasheet.md`) has every row of the run, made by `make datasheet` from its build folder.

| row | limit | result | worst at | source | status |
|---|---|---|---|---|---|
| eight DC conversions at tt, error after endpoint fit | ±2 LSB | 0.546 LSB | tt | extracted cdac and comparator | met |
| the same at every corner | ±2 LSB | 0.546 LSB | all three | extracted cdac and comparator | met |
| the same over five mismatch draws at tt | ±2 LSB | 0.579 LSB | draw 3 | extracted cdac and comparator | met |
| draws of 100 with \|DNL\| under 0.8 LSB after correction | at least 99 | 100 (worst DNL 0.513 LSB, INL 0.370 LSB) | ff_hot | model | met |
| SNDR, −0.5 dBFS tones near fs/10 and fs/2 | 57 dB | 59.45 dB (SFDR 76.3 dB, ENOB 9.58) | ff_hot | model | met |
| SNDR (stretch) | 58 dB | 59.45 dB | ff_hot | model | met |
| model against transistors on the eight points, mean absolute | 0.5 LSB | 0 LSB | all three | model and extracted blocks | met |
| model's K against K measured on the core, tt | 0.002 | 0.000001 | tt | model | met |
| conversion started 1 µs after enable, against a settled one | 1 LSB | 0.008 LSB | ss_cold | extracted cdac and comparator | met |
| conversion started 300 ns after enable (stretch) | 1 LSB | 0.011 LSB | ss_cold | extracted cdac and comparator | met |
| conversion from an enabled idle 312.5 ns after a run | 1 LSB | 0.003 LSB | ss_cold | extracted cdac and comparator | met |
| first conversion of a burst on a −0.5 dBFS tone at fs/2, from enable and after idle | 1 LSB | 0.039 LSB | ss_cold | extracted cdac and comparator | met |
| power-down current, VDDA plus VREF | 2 µA | 1.116 µA | ff_hot | extracted cdac and comparator | met |
| the same at 1.08 V and 1.32 V at every corner | 2 µA | 1.479 µA | ff_hot, 1.08 V | extracted cdac and comparator | met |
| power at 1 MS/s, VDDA plus VREF, eight conversions of which the first starts from idle, tt | 80 µW | 46.0 µW (VDDA 7.7, VREF 38.3) | tt | extracted cdac and comparator | met |
| VCM error at the first sampling instant after enable | 10 mV | 6.46 mV | ss_cold | extracted cdac and comparator | met |
| gate-to-channel voltage of every plate's sampling switch and the reset switches, over VDDA, converting | 1 | 0.935 | ff_hot | extracted cdac and comparator | met |
| the same across power-down edges | 1 | 0.936 | ff_hot | extracted cdac and comparator | met |
| gate against drain and gate against source of every transistor of both samplers, over VDDA | 1 | 1.043 | ff_hot | schematic | unmet after four attempts, pending |
| drain to source of every transistor of both samplers, over VDDA (stretch, reported) | 1 | 1.581 | ss_cold | schematic | unmet (stretch) |
| logic's K against K measured on the core | 0.002 | 0.00097 | ff_hot | extracted cdac | met |
| comparator noise, white part and the drains' reset kT/C, an estimate from .noise | 0.5 mV | 0.330 mV (0.294 and 0.151) | ff_hot | extracted comparator | met |
| comparator decision time, 0.5 mV at VCM − 10 mV | 10 ns | 3.81 ns | ss_cold | extracted comparator | met |
| comparator wrong decisions, 0.5 mV to 300 mV | 0 | 0 | all | extracted comparator | met |
| comparator offset over ten mismatch draws at tt (stretch, reported) | 10 mV | 16.6 mV (mean plus 3σ, σ 4.9 mV) | tt | extracted comparator | unmet (stretch) |
| 16-unit plate settling time constant | 3.4 ns | 2.27 ns | ss_cold | schematic | met |
| plate levels in every driver state | 0 errors | 0 | all | schematic | met |
| VCM divider current, fast leg off | 3 µA | 2.80 µA | ff_hot | schematic | met |
| VCM level at both supply ends | 10 mV | 5.00 mV | ff_hot, 1.08 V | schematic | met |
| LSB nodes' reset level (half of VREF) at both supply ends | 10 mV | 7.97 mV | ff_hot, 1.08 V | schematic | met |
| failed checks of the logic's self-checking testbench | 0 | 0 | | RTL with the model | met |
| outputs unknown after reset | 0 | 0 | | RTL | met |
| route violations of the logic, stock OpenROAD flow at 16 MHz | 0 | 0 | | routed logic | met |
| setup and hold slack, slow and fast corners, 5% derate | 0 ns | 17.06 ns and 0.13 ns | | routed logic | met |
| LU.b and wide-metal spacing on the logic's GDS, the project's own script | 0 | 0 | | routed logic | met |
| LSB-node parasitic p of the drawn cdac | 0.5 unit | 0.324 unit | ff_hot | extracted array | met |
| LSB node to top node beyond the bridge, c | ±0.01 unit | −0.0004 unit | ff_hot | extracted array | met |
| LSB unit and bridge against the MSB unit, \|ratio − 1\| | 0.001 | 0.00039 | ff_hot | extracted array | met |
| comparator decision time on the comparator's own configuration | 10 ns | 3.81 ns | ss_cold | extracted comparator | met |

Both drawn blocks pass DRC with no error and LVS, and the project's own LU.b and wide-metal spacing check (`make rules`) finds no violation on either. Every unit of the cdac (MSB, LSB, bridge and dummy) is drawn as one cell, so the LSB unit and the bridge now match the MSB unit within 0.04%, where they were 1.3% larger before. With equal units K is 0.9947 at tt (K_FIXED = 1019 of 1024), below 1, so the correction rounds down at every odd L of the LSB array and the last code below each MSB boundary is wider by the shortfall 32·p/(64 + p), about 0.15 LSB. The worst |DNL| of the 100 draws went from 0.494 LSB (the CI run of commit 5ef2a62) to 0.513 LSB, because p rose from 0.15 to 0.29 unit with the LSB node on TopMetal2 lines, and the boundary step now adds to the worst draw's largest random step instead of cancelling it. The worst INL fell from 0.586 to 0.370 LSB.

The sampler's stress row is unmet after four recorded attempts (`doc/attempts/`). The fourth reset the LSB nodes to a level of their own at half of VREF, so that they stay within −0.10 V and 1.02 V in the convert testbench instead of reaching 1.1 V against an off reset gate, and damped the boost nodes. The testbench judges gate against drain and gate against source of every transistor of both samplers, off devices included. What is left are dips of 40 to 60 mV below VSS on gate nodes held at VSS that face VDDA. The largest drain-to-source voltage, printed beside the row, is the sampling gate discharge's cascode as it turns on (1.58 VDDA at ss_cold).

All five planted faults are caught in the CI run: the drivers of the two smallest P-side LSB plates crossed (row driver_levels, 10 errors), the bridge drawn as two units (row k_match, 0.997), the comparator's integration capacitors left out of its layout (row comparator_noise, 0.86 mV at ff_hot), each decision stored one bit low in the logic (row logic_bench, 58 failed checks) and the first conversion after enable storing the LSB array's first decision inverted (row wakeup, 12.5 LSB). A wake-up conversion is judged by its code whenever it has not converged or its code lies more than 1 from the settled one, because the fine code from the residue cancels a wrong decision.

Testbench times in the CI run, each on one core with the others beside it: agree 4.8 to 5.8 minutes, convert 4.4 to 4.9, wakeup 4.4 to 4.7, wake_tone 3.9 to 4.1, sampler 3.7 to 4.0, model 2.6 to 3.2, stress_modes 2.2 to 2.3, flow 2.1, dac_driver 1.0 to 1.2, comparator about 1.0, every other testbench under a minute. The five faults took 14.4 minutes after the rows, most of it the wakeup testbench rerun at each corner for the logic fault. The converter testbenches set a charge tolerance of 0.1 fC (10 aC by default), which held the time step down on the extracted blocks' femtofarad nodes. It left every code of the convert testbench unchanged at the three corners, and took its run at tt from 577 s to 365 s (each with two to six other runs beside it on the machine).

The gain error is −3.1% against a full scale of ±VREF at all three corners, as designed. Offset is given from the mismatch draws at tt: the convert draws' endpoint offset has σ = 2.6 LSB, and the comparator alone σ = 4.9 mV (2.5 LSB at the output). A conversion in a run at a DC input of 0.31 V differential draws 33.4 pJ at tt (VDDA 7.6, VREF 25.8). The energy depends on the input, because the parked MSB plates discharge into it, and is larger at most other inputs, most toward negative full scale, so this figure and the figure of merit of 39 fJ per conversion step taken from it hold at that input only. The crossings of the specification's ranges were run outside CI (`make crossings`) and are recorded in `doc/crossings.md`. Everything still open is listed in `signoff/pending`.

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

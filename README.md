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

All figures below come from one CI run: «RUN». They are transistor-level simulations with the logic in the loop through d_cosim. The cdac is drawn by `layout/cdac.py` and every converter figure simulates its extracted netlist (capacitance only); the other blocks are schematics with junction areas and estimated wire loads. The real-number model is not built yet, so no figure comes from a model. The worst corner is named where a row runs at all three corners (tt 1.2 V 27 °C, ss_cold 1.08 V −40 °C, ff_hot 1.32 V 125 °C).

«TABLE»

The gain error is «GAIN» against a full scale of ±VREF, as designed, and the offset is «OFFSET». The comparator's offset over ten mismatch draws at tt is reported and not bound: «OFFSET3S» mV (3σ), above the project's own 10 mV stretch target. The crossings of the specification's ranges were run outside CI (`make crossings`) and are recorded in `doc/crossings.md`. Everything still open is listed in `signoff/pending`.

## Timing

One conversion takes 16 clock cycles. A conversion begins at the rising edge at which `start` is seen high, and with `start` held high the next one begins at once.

| edge | reset | park | sample | what happens |
|---|---|---|---|---|
| cycle 0 rising | low (from idle) or high (in a run) | high | low | plates parked at VREF; from idle, the reset boosts recharge while the top and LSB nodes hold their charge |
| cycle 0 falling | high | low | high | tracking starts (187.5 ns), top and LSB nodes held at VCM |
| cycle 3 falling | low | low | high | sampling instant: top and LSB nodes released |
| cycle 4 rising | low | low | low | samplers open, MSB plates take the starting pattern about 2 ns later |
| cycle 4 falling | low | low | low | LSB array leaves its middle setting, comparator clock enabled |
| cycles 5 to 15 rising | low | low | low | decisions 1 to 11, the DAC follows on each falling edge |
| cycle 15 falling | low | low | low | LSB array back to its middle setting |
| next rising | | | | code and raw registered, `valid` high for one cycle |

While the macro is enabled and idle, `park` and `reset` stay high, except that `reset` falls for the high phase of one cycle in every 16 so that the reset boosts stay charged. `vcm_fast` is high for the first 500 ns (8 cycles) after the synchronised release of reset and while a conversion that starts from idle tracks. `pd` follows `enable` with no clock. In power-down the reset switches are open with their boosts charged, small leakers in the sampler take the top and LSB nodes down with VCM, and the switches close about 10 ns after enable.

## Running it

The EDA tools (ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, KLayout, Magic and netgen) and the sign-off command are expected on the path, with the PDK in `$PDK_ROOT` and a Python with KLayout's module in `$PYTHON_EXE`. Python needs numpy, scipy and pytest.

| command | what it does |
|---|---|
| `make setup convert` | installs the Python packages, builds the logic and the cdac layout, and converts the eight points at typical (`signoff sim signoff/adc.toml convert --corner tt`) |
| `make gds` | draws the cdac into build/gds/cdac.gds |
| `make rules` | the project's own check of LU.b and the wide-metal spacing rules on that GDS |
| `make kpackage` | measures K on the core at tt and writes rtl/sar_k_pkg.sv from it |
| `make crossings` | block testbenches at the crossing corners, outside CI, into doc/crossings.md |
| `make test` | builds the logic and the layout, runs the rule check and the pytest suite, then `signoff run` on signoff/cdac.toml and signoff/adc.toml |

`make test` is what CI runs (`.ci/run`, which also installs the packages). It needs `signoff`, the project's sign-off tool, which runs every testbench at every corner and holds each figure to the specification's limits. Only its last line `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything failing is listed in `signoff/pending`, each with its reason and best figure.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: cdac (generated by cdac_gen.py), sampler, comparator, dac_driver, vcm_source, and adc_core, which only connects them |
| layout/ | cdac.py, which draws the array, rules.py (LU.b and wide-metal spacing) and picture.py, which renders doc/cdac_layout.png |
| rtl/ | sar_logic.sv, and sar_k_pkg.sv generated by sar_k_gen.py from the k testbench's result at tt |
| benches/ | ngspice testbenches and their post-processing |
| measure/ | measurement code (endpoint fit, residue, K) with its tests in tests/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners and the report script, outside CI |
| doc/ | design review, failure log, crossings and the layout picture |

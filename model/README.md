# Real-number model

`adc_model.sv` is the converter's analog side in real numbers, and runs in Icarus (`iverilog -g2012`) with the real `rtl/sar_logic.sv`. Each side has a top node and an LSB node joined by the bridge and the coupling c. Both nodes float from the sampling instant (reset falling), and at every comparator edge the model solves their two charge equations for the plate voltages of that moment:

    Qt = sum Ci (T - Bi) + X (T - L) + Ct T
    Ql = sum Dj (L - Ej) + X (L - T) + p L

Ci and Dj are the MSB and LSB plate groups (each a sum of its own unit caps), Bi and Ej their plate voltages, X the bridge plus c, Ct the top node's capacitance to ground (comparator input included) and p the LSB node's. The comparator is high when top P is above top N, after its offset and noise are added, and holds its decision until the next rising edge of `cmp_clk`.

The MSB plates follow the input while `sample` is high. At the sampling instant they take the input plus the sampler's error, and kT/C noise is added to each node's charge. Driven plates settle exponentially with one time constant, so a decision taken half a clock after a step sees what the transistors leave. Parking and power-down move the plates at once. VCM is ideal and `vcm_fast` is not used.

## Ports

| port | direction | type | meaning |
|---|---|---|---|
| vinp, vinn | input | `wire real`, V | input pins, full scale ±1.0 V differential around 0.5 V |
| reset, sample, park, cmp_clk, pd, vcm_fast | input | logic | the logic's outputs of the same names |
| dac | input | logic [10:0] | the logic's plate settings of the P side, the N side takes the complement |
| cmp | output | logic | decision, 1 when top P is above top N |

## Parameters

The file named by `+params=FILE` holds one `name value` pair a line, and `#` starts a comment. An unknown name or a line that does not read as a name and a number stops the simulation. Names ending in `_p` or `_n` belong to one side. Without `+params` every parameter keeps its default. `+report_k` prints the model's K for each side at time 0.

| name | unit | default | meaning |
|---|---|---|---|
| msb16_p ... msb1_p, lsb32_p ... lsb1_p (and _n) | units | 1 | capacitance of one unit cap of each plate group |
| bridge_p, bridge_n | units | 1 | bridge capacitor |
| coupling_p, coupling_n | units | 0 | c, LSB node to top node beyond the bridge |
| lsb_parasitic_p, lsb_parasitic_n | units | 0.17 | p, LSB node to everything else |
| top_parasitic_p, top_parasitic_n | units | 0.3 | top node to ground |
| mismatch_sigma | | 0 | relative sigma of each unit cap, one draw a unit and the bridge |
| mismatch_seed | | 1 | seed of the mismatch draws |
| vref, vcm | V | 1.0, 0.6 | reference and common mode |
| comparator_offset | V | 0 | added to the top-node difference |
| comparator_noise | V rms | 0 | added to each decision while noise_on is 1 |
| unit_farad, temperature | F, K | 151.6e-15, 300.15 | for the kT/C noise on each node |
| sampler_square, sampler_cube | V/V², V/V³ | 0 | sampler error a2 v² + a3 v³ of the differential input v |
| settling_tau | ns | 0 | time constant of every driven plate |
| noise_on | | 0 | 1 adds comparator and kT/C noise |
| noise_seed | | 1 | seed of the noise |

Units are unit caps of the 16-unit MSB group. The testbench `benches/model.py` writes these files from simulations of the transistors at its corner (see below), and each file says in its header which draw and which noise it describes.

## Where the parameters come from

| parameter | simulation at the corner |
|---|---|
| unit weights, X, Ct, p | AC drive of each plate group on the core (extracted cdac with both samplers), the top and LSB nodes' responses solved for the two-node model |
| mismatch_sigma | the kit's cap_cmim matching, 1% / √(area in µm²), so 0.1% for a 10 µm × 10 µm unit |
| comparator_noise | the comparator noise testbench's deck, run again at the corner (an estimate from .noise of the integration phase with the drains' reset kT/C added, on the extracted comparator) |
| sampler_square, sampler_cube | both samplers on the array with a −0.5 dBFS tone at 437.5 kHz, the plate difference at 16 sampling instants fitted with a sine and its second and third harmonics, each harmonic turned into the static term of the same size |
| settling_tau | drivers on the array, the largest first step (16-unit plate down, 8-unit plate up), the top-node error 8 ns and 14 ns after the step extrapolated to the next comparator edge, 31.25 ns after it |
| temperature | the corner's |

The sampler's distortion is measured on a tone near fs/2, where it is largest, and applied as a static polynomial, so the fs/10 tone gets the same harmonics. The settling error left at the comparator edge (about 1e-6 of the step) is below what the transient resolves with reltol = 1e-4, which is why it is extrapolated from two earlier points.

## Static linearity

DNL is taken with noise off. Rather than a fine ramp, the testbench converts about one input a code and records the comparator's input at each of the 11 decisions (`+residues` in `model_tb.sv`). Each residue gives the threshold of the decision node that the conversion passed through, so one conversion measures eleven thresholds. The tree of thresholds then gives every code transition exactly, for the corrected codes and for K = 1 alike, and nodes that the ramp missed are converted in a few more passes. A draw takes about 0.6 s of Icarus time.

# liven-bridge datasheet: 10-bit 1 MS/s SAR ADC for IHP SG13G2

liven-bridge is a fully differential charge-redistribution SAR ADC hard macro for IHP SG13G2. It converts a ±1.0 V differential input around a 0.5 V common mode to 10 bits at 1 MS/s, from a 16 MHz clock and a 1.0 V reference. The macro is meant to be woken for short bursts and kept in power-down in between. It needs no clock to power down, and a conversion started 1 µs after enable returns a valid code.

Each side has a split capacitor DAC whose bridge is a single unit cap_cmim capacitor with no terminating unit. The LSB array therefore falls a little short of one MSB step, and the converter makes 11 decisions (5 in the MSB array, 6 in the LSB array). The logic weights the LSB-array result by a constant K, measured on the extracted array with its samplers, and rounds to 10 bits. A unit bridge is drawn as the same cell as every other unit, so no fractional bridge's mismatch enters the 32-code boundaries. What is left at each boundary is the LSB array's shortfall of 32p/(64+p) LSB, where p is the LSB node's parasitic in units. With K below 1 the rounding leaves it in the last code below each MSB step, which is about 0.15 LSB wider than the others at p = 0.29.

Features:

- 10 bits at 1 MS/s, 16 clock cycles a conversion, one decision a cycle
- fully differential input sampled on the bottom plates of the MSB array through bootstrapped NMOS switches, so top-plate parasitics cause no gain error
- unit-bridge split CDAC with a common-centroid drawn array and a ring of dummies
- StrongARM comparator followed by an SR latch
- switchable VCM divider with a fast leg for wake-up, and a power-down that needs no clock
- SystemVerilog sequencer and correction logic

## Block diagram

![Block diagram](block_diagram.png)

The samplers connect VINP and VINN to the MSB bottom plates of their side while the reset switches hold the top nodes at VCM and the LSB nodes at half of VREF. After the sampling instant the DAC drivers apply the trial patterns, the comparator compares top P with top N, and sar_logic registers each decision. The LSB array is never sampled. It is held at its middle setting (the 32-unit plate at VREF on the P side, the complement on N) while the input is tracked, so the LSB nodes stay within the rails. The logic's outputs enter the analog blocks through each block's own input buffers.

The cdac and the comparator are drawn, and every testbench that contains them simulates their extracted netlists (capacitance only). The samplers, the drivers and the VCM source are schematics with junction areas and estimated wire loads. The cdac's two sides are interleaved about the array's centre and surrounded by dummies, and every unit (MSB, LSB, bridge and dummy) is the same cell (picture made by layout/picture.py from the GDS of layout/cdac.py):

![Drawn cdac](cdac_layout.png)

The comparator's input pair is one row of fingers in the order A A B B B B A A with a dummy at each end, and the integration capacitors, the latch and its precharge devices are mirrored about the cell's vertical axis, with the clock on the centre line and the tail two rows away from the input gates (picture from layout/comparator.py):

![Drawn comparator](comparator_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 V to 1.32 V |
| VREF | in | 1.0 V reference, taken from a source of 50 Ω |
| VINP, VINN | in | differential input, each pin driven through 50 Ω, about 5 pF sampled on each |
| VDDD, VSSD | supply | logic supply, at the same voltage as VDDA |
| clk | in | 16 MHz clock |
| rst_n | in | asynchronous reset, active low |
| enable | in | high wakes the macro, low powers it down at once, with or without a clock |
| start | in | held high converts continuously, 16 cycles a conversion |
| code[9:0] | out | corrected output code |
| raw[10:0] | out | raw decisions, MSB array in raw[10:6] and LSB array in raw[5:0] |
| valid | out | one-cycle strobe when code and raw are updated |

A ±1.0 V input spans codes 16 to 1008, because the full scale of the converter is ±32/31·VREF. This gain error of −3.1% is not trimmed, and neither is the offset.

## Block ports

The top level adc_core only connects the blocks below, and sar_logic drives it.

adc_core

| port | direction | description |
|---|---|---|
| vinp, vinn | in | input pins |
| vref | in | reference |
| reset, sample, park, cmp_clk, pd, vcm_fast | in | phase, power-down and VCM fast-leg controls from sar_logic |
| d10 to d0 | in | P-side plate settings from sar_logic (dac[10:0]) |
| cmp | out | comparator decision to sar_logic |
| vdda, vssa | supply | analog supply |

cdac (both sides in one cell, drawn)

| port | direction | description |
|---|---|---|
| topp, topn | inout | top (MSB) nodes, comparator inputs |
| lsbp, lsbn | inout | LSB nodes, joined to the top nodes by the one-unit bridge |
| p16, p8, p4, p2, p1 | inout | P-side MSB bottom plates of 16 to 1 units |
| pl32, pl16, pl8, pl4, pl2, pl1 | inout | P-side LSB bottom plates of 32 to 1 units |
| n16 to n1, nl32 to nl1 | inout | the same plates of the N side |
| vssa | supply | dummies and substrate |

sampler (one side; the macro has two)

| port | direction | description |
|---|---|---|
| vin | in | input pin, through a 3.3 kΩ rppd that sets the tracking time constant near 15 ns |
| b16, b8, b4, b2, b1 | inout | MSB bottom plates of its side, each through its own bootstrapped switch |
| top, lsb | inout | top node reset to vcm and LSB node reset to half, through boosted switches |
| vcm | in | common mode from vcm_source |
| half | in | the LSB node's reset level from vcm_source |
| sample | in | bootstrapped switches on |
| reset | in | top node held at vcm and LSB node at half |
| pd | in | power-down: reset switches open, leakers take the top and LSB nodes down with vcm and half |
| vdda, vssa | supply | analog supply |

comparator (drawn)

| port | direction | description |
|---|---|---|
| inp, inn | in | top P and top N |
| clk | in | cmp_clk, evaluates while high |
| out | out | cmp, high when inp is above inn, held by an SR latch until the next evaluation |
| vdda, vssa | supply | analog supply |

dac_driver (both sides)

| port | direction | description |
|---|---|---|
| d10 to d6 | in | MSB-array bits (16 to 1 units) of the P side |
| d5 to d0 | in | LSB-array bits (32 to 1 units) of the P side |
| sample | in | MSB drivers off (high impedance) while the samplers track |
| park | in | every MSB plate at VREF |
| pd | in | every plate at VSS |
| p16 to pl1 | out | P-side plates, VREF for a set bit |
| n16 to nl1 | out | N-side plates, the complement |
| vref | in | reference |
| vdda, vssa | supply | analog supply |

vcm_source

| port | direction | description |
|---|---|---|
| vref | in | reference |
| vcm | out | 0.6·VREF, decoupled by cap_cmim |
| half | out | 0.5·VREF for the LSB nodes, decoupled by cap_cmim |
| pd | in | opens the divider and clamps vcm and half to VSS |
| fast | in | vcm_fast, turns on the low-impedance leg |
| vdda, vssa | supply | analog supply |

sar_logic

| port | direction | description |
|---|---|---|
| clk, rst_n, enable, start | in | the macro's logic pins |
| cmp | in | comparator decision |
| reset | out | top nodes held at VCM and LSB nodes at half of VREF; falls at the cycle-3 falling edge, the sampling instant |
| sample | out | samplers on and MSB drivers off; falls at the cycle-4 rising edge |
| park | out | MSB plates at VREF before tracking |
| cmp_clk | out | comparator clock, the clock gated during cycles 5 to 15 |
| dac[10:0] | out | P-side plate settings |
| pd | out | the inverse of enable, with no register in the path |
| vcm_fast | out | VCM fast leg |
| code[9:0], raw[10:0], valid | out | the macro's output pins |

## Timing

A conversion takes 16 clock cycles and begins at the rising edge at which start is seen high. With start held high the next conversion begins at once. The comparator decides on a rising edge and the logic updates the DAC on the following falling edge, so the DAC has half a cycle to settle.

| edge | reset | park | sample | what happens |
|---|---|---|---|---|
| cycle 0 rising | low from idle, high in a run | high | low | plates parked at VREF; from idle the reset boosts recharge for this half cycle |
| cycle 0 falling | high | low | high | tracking starts (187.5 ns), top nodes held at VCM and LSB nodes at half of VREF |
| cycle 3 falling | low | low | high | sampling instant: top and LSB nodes released |
| cycle 4 rising | low | low | low | samplers open, MSB plates take the starting pattern about 2 ns later |
| cycle 4 falling | low | low | low | LSB array leaves its middle setting, comparator clock enabled |
| cycles 5 to 15 rising | low | low | low | decisions 1 to 11, the DAC follows on each falling edge |
| cycle 15 falling | low | low | low | LSB array back to its middle setting |
| next rising | | | | code and raw registered, valid high for one cycle |

While the macro is enabled and idle, park and reset stay high, except that reset falls for the high phase of one cycle in every 16 so that the reset boosts stay charged. vcm_fast is high for the first 500 ns (8 cycles) after the synchronised release of reset, and while a conversion that starts from idle tracks. pd follows enable with no clock.

The waveforms below are drawn from a simulation of the logic alone in Icarus (doc/timing_tb.sv, with a fixed comparator pattern), for one conversion that starts from an enabled idle and the next one in the run.

![Timing of the logic](timing.png)

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | −40 | 27 | 125 | °C |
| VREF, from a 50 Ω source | | 1.0 | | V |
| clock | | 16 | | MHz |
| conversion rate | | 1 | | MS/s |
| input, differential | −1.0 | | 1.0 | V |
| input common mode | | 0.5 | | V |

Three corners are signed off: tt (1.2 V, 27 °C), ss_cold (ss, 1.08 V, −40 °C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 125 °C, resistors and capacitors bcs). The four crossings of these ranges (ss cold at 1.32 V, ff hot at 1.08 V, and each process with its passives at the other extreme) were run outside CI with each block's shortest testbench only.

<!-- Generated by doc/datasheet.py from the CI run on a fresh clone of commit ea46a92. Do not edit between these markers. -->

Every figure and plot from here to the end of this part comes from the CI run on a fresh clone of commit ea46a92. doc/datasheet.py read them from the run's build folder.

## Wake-up

The wakeup testbench enables the macro from power-down and starts conversions 1 µs and 300 ns after enable, and one more from an enabled idle 312.5 ns after a run ends. VCM is pulled up by the fast leg for the first 500 ns, and the top nodes follow it through the reset switches. A wake-up conversion counts only when it has converged (the residue after its last decision within one LSB-array step) and its code lies within 1 of the settled conversion's, and is then resolved to a tenth of an LSB from the top-node residue.

![Wake-up at tt](wakeup.png)

## Input load

Each input pin draws a current that grows with VREF − VIN, because the MSB plates are parked at VREF before every tracking phase and discharge into the input when tracking starts. This comes on top of about 5 pF sampled through 3.3 kΩ. A conversion that starts from an enabled idle costs more energy than one in a run, because the fast VCM leg is on while it tracks. In power-down the input pins leak only through the off sampling switches.

| quantity | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|
| input current per volt of VREF − VIN, each pin (µA/V) | 5.166 | 5.642 | 4.775 | convert |
| input current at VIN = VREF, each pin (µA) | -1.441 | -1.482 | -1.46 | convert |
| energy of a conversion started from an enabled idle, at vd = 0.31 V (pJ) | 82.39 | 78.57 | 89.76 | wakeup |
| energy of the next conversion in the run, at vd = 0.31 V (pJ) | 33.4 | 33.62 | 36.36 | wakeup |
| extra energy of the start from idle, at vd = 0.31 V (pJ) | 48.99 | 44.95 | 53.4 | wakeup |
| VINP leakage in power-down (nA) | 0.5823 | 0.0008707 | 156.5 | powerdown |
| VINN leakage in power-down (nA) | 0.2948 | 0.0001147 | 85.45 | powerdown |

## Static accuracy

Gain error is taken against a full scale of ±VREF, so the design value is −3.1%. Eight codes over about 1000 resolve it to about 0.1%. Offset and gain error are not trimmed.

| quantity | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|
| gain error against ±VREF (%) | -3.1 | -3.1 | -3.1 | convert |

A converter without mismatch has no offset, so offset is given from the mismatch draws at tt: the endpoint offset of the convert testbench's draws, and the comparator's own offset from its ten draws, which dominates.

| offset at tt | draws | mean | σ | 3σ | unit | testbench |
|---|---|---|---|---|---|---|
| converter, endpoint fit | 5 | -0.10 | 2.63 | 7.89 | LSB | convert |
| comparator alone | 10 | 1.80 | 4.92 | 14.77 | mV | comparator_offset |
| comparator alone, at the output | 10 | 0.9 | 2.5 | 7.6 | LSB | comparator_offset over wakeup's 1.934 mV a code |

## Power

A conversion in a run at vd = 0.31 V draws less than the power row's eight conversions suggest, in part because the first of those starts from an enabled idle with the fast VCM leg on. The wakeup testbench converts one DC input (0.31 V differential), so its figures for conversions in a run hold at that input only. A conversion in a run draws more at most other inputs, most toward negative full scale, because the parked MSB plates discharge into the input.

![Power at each corner](power.png)

| quantity | tt | ss_cold | ff_hot | testbench |
|---|---|---|---|---|
| VDDA power of conversions in a run at vd = 0.31 V (µW) | 7.566 | 6.147 | 11.93 | wakeup |
| VREF power of conversions in a run at vd = 0.31 V (µW) | 25.83 | 27.47 | 24.43 | wakeup |
| total in a run at vd = 0.31 V (µW) | 33.4 | 33.62 | 36.36 | wakeup |
| VDDA power of eight conversions, the first from idle (µW) | 7.682 | 6.177 | 12.13 | convert |
| VREF power of eight conversions, the first from idle (µW) | 38.27 | 39.98 | 36.81 | convert |
| total of eight, the power row's figure (µW) | 45.96 | 46.16 | 48.93 | convert |
| VDDA current in power-down (µA) | 0.009918 | 0.0009145 | 1.087 | powerdown |
| VREF current in power-down (µA) | 6.942e-05 | 2.373e-08 | 0.02979 | powerdown |

Conversions in a run at vd = 0.31 V draw 33.4 pJ each at tt (wakeup testbench), and the model gives 60.32 dB of SNDR at tt, an ENOB of 9.73. The Walden figure of merit, P / (2^ENOB · fs), is then 39 fJ per conversion step at vd = 0.31 V.

In power-down the macro draws at most 1.479 µA over the supply range (ff_hot vdd=1.08, row `powerdown_supply_ends`), more than at 1.32 V because the drivers' pull-up gates then sit only 80 mV above VREF.

## Linearity and spectrum

Both plots come from the real-number model at the corner where its row is worst. DNL is static, with noise off, and shows the worst of the mismatch draws.

![DNL and INL](linearity.png)

![Spectrum of a tone near fs/2](spectrum.png)

## Figures

Each row is given at the corner where it is worst. The source says what was simulated. Testbenches that contain the cdac or the comparator simulate their extracted netlists with the other blocks as schematics, and the rows of each drawn block's own configuration simulate that block alone, extracted. A stretch row gates nothing.

| row | of | what | limit | worst | at | source | testbench | status |
|---|---|---|---|---|---|---|---|---|
| `convert_typical` | specification | eight DC conversions in one transient, after correction and a two-point endpoint fit (transistors) | ≤ 2 LSB | 0.546 | tt | schematic, extracted cdac and comparator | convert | met |
| `convert` | specification | eight DC conversions in one transient, points within 2% of each end included, after correction and endpoint fit (transistors, extracted array) | ≤ 2 LSB | 0.546 | tt | schematic, extracted cdac and comparator | convert | met |
| `convert_mismatch` | specification | the same eight conversions over five fixed-seed mismatch draws at typical (transistors) | ≤ 2 LSB | 0.579 | tt sample 3 | schematic, extracted cdac and comparator | convert | met |
| `wakeup` | specification | a conversion started 1 us after enable against the settled code (transistors) | ≤ 1 LSB | 0.008 | ss_cold | schematic, extracted cdac and comparator | wakeup | met |
| `wakeup_300ns` | specification, stretch | a conversion started 300 ns after enable against the settled code (transistors) | ≤ 1 LSB | 0.011 | ss_cold | schematic, extracted cdac and comparator | wakeup | met (stretch) |
| `powerdown_current` | specification | analog supply and reference current in power-down, taken from a transient; binding at 125 C, fast (transistors) | ≤ 2 µA | 1.116 | ff_hot | schematic, extracted cdac and comparator | powerdown | met |
| `power` | specification | supply and reference power converting at 1 MS/s (transistors) | ≤ 80 µW | 45.96 | tt | schematic, extracted cdac and comparator | convert | met |
| `dnl` | specification | draws of 100 fixed-seed mismatch draws with \|DNL\| under 0.8 LSB after correction (model) | ≥ 99 draws | 100 | tt | model | model | met |
| `sndr` | specification | -0.5 dBFS tone at 1 MS/s (model) | ≥ 57 dB | 59.45 | ff_hot | model | model | met |
| `sndr_58` | specification, stretch | -0.5 dBFS tone at 1 MS/s (model) | ≥ 58 dB | 59.45 | ff_hot | model | model | met (stretch) |
| `agreement` | specification | model against transistors on the eight-point set, mean absolute | ≤ 0.5 LSB | 0 | tt | model | agree | met |
| `logic_bench` | specification | failed checks of the self-checking bench | ≤ 0 | 0 | tt | RTL | logic | met |
| `logic_reset` | specification | outputs unknown after reset | ≤ 0 | 0 | tt | RTL | reset | met |
| `flow_violations` | specification | detailed-route violations of the logic | ≤ 0 | 0 | tt | routed netlist | flow | met |
| `flow_setup` | specification | worst setup slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 17.06 | tt | routed netlist | flow | met |
| `flow_hold` | specification | worst hold slack at the slow and fast corners with a 5% derate | ≥ 0 ns | 0.13 | tt | routed netlist | flow | met |
| `switch_stress` | project | largest gate-to-channel voltage (gate above the lower of source and drain) of the NMOS sampling switches of every plate and the top and LSB reset switches while converting, over VDDA (transistors) | ≤ 1 | 0.9349 | ff_hot | schematic, extracted cdac and comparator | convert | met |
| `sampler_stress` | project | largest gate-to-drain and gate-to-source voltage of every transistor of both samplers, off devices included, over VDDA, across conversions at +-1 V, a 5 us idle and three power-down edges (transistors) | ≤ 1 | 1.043 | ff_hot | schematic | sampler | unmet, pending |
| `sampler_stress_vds` | project, stretch | largest drain-to-source voltage of every transistor of both samplers, the gate discharges' cascodes included, over VDDA, in the same testbench (transistors) | ≤ 1 | 1.581 | ss_cold | schematic | sampler | unmet (stretch) |
| `vcm_first_sample` | project | VCM against 0.6 VREF at the first sampling instant of a conversion started 1 us after enable (transistors) | ≤ 10 mV | 6.463 | ss_cold | schematic, extracted cdac and comparator | wakeup | met |
| `comparator_decision` | project | worst decision time for 0.5 mV (0.25 LSB) at an input common mode of VCM - 10 mV (transistors, extracted comparator) | ≤ 10 ns | 3.806 | ss_cold | extracted | comparator | met |
| `comparator_errors` | project | wrong decisions of the comparator testbench, 0.5 mV to 300 mV inputs of both signs (transistors, extracted comparator) | ≤ 0 | 0 | tt | extracted | comparator | met |
| `driver_settling` | project | time constant of the 16-unit plate with its driver and the 50 ohm reference source (transistors) | ≤ 3.4 ns | 2.273 | ss_cold | schematic | dac_driver | met |
| `driver_levels` | project | plates away from their expected level by more than 0.1 VREF, every plate in power-down, park, sampling and two bit patterns (transistors) | ≤ 0 | 0 | tt | schematic | dac_driver | met |
| `k_match` | project | the logic's LSB-array weight K against K measured on the core (array with both samplers), the worse side (transistors) | ≤ 0.002 | 0.00097 | ff_hot | schematic, extracted cdac | k | met |
| `vcm_weak_leg` | project | reference current of the VCM divider with the fast leg off (transistors) | ≤ 3 µA | 2.799 | ff_hot | schematic | vcm_source | met |
| `vcm_level` | project | VCM against 0.6 VREF 500 ns after enable (fast leg) and with the weak leg alone, at both ends of the supply range at each corner (transistors) | ≤ 10 mV | 5.001 | ff_hot vdd=1.08 | schematic | vcm_source | met |
| `half_level` | project | the LSB nodes' reset level against 0.5 VREF 500 ns after enable (fast leg) and with the weak leg alone, at both ends of the supply range at each corner (transistors) | ≤ 10 mV | 7.97 | ff_hot vdd=1.08 | schematic | vcm_source | met |
| `comparator_noise` | project | input-referred noise of the comparator, an estimate from .noise: the white part sqrt(S/2T), with S the white density of the frozen integration phase and T the integration time of the transient, and the drains' reset kT/C over the integration gain that the transient measures, added root sum of squares (transistors, extracted comparator) | ≤ 0.5 mV | 0.3303 | ff_hot | extracted | comparator_noise | met |
| `comparator_offset` | project, stretch | input at which the comparator's decisions flip, the mean of a slow ramp up and down at VCM, over ten fixed-seed mismatch draws (transistors, extracted comparator) | ≤ 10 mV | 16.57 | tt, 3sigma of 10 samples | extracted | comparator_offset | unmet (stretch) |
| `mode_stress` | project | largest gate-to-channel voltage of the NMOS sampling switches of every plate and the top and LSB reset switches over VDDA, as enable falls just after a full-scale conversion, in the middle of one and from idle (transistors) | ≤ 1 | 0.9361 | ff_hot | schematic, extracted cdac and comparator | stress_modes | met |
| `wake_tone` | project | the first conversion of a burst from enable and of a burst after an enabled idle against the third, on a -0.5 dBFS tone at fs/2 with zero crossings on the sampling instants, each resolved to a tenth of an LSB from the top-node residue (transistors) | ≤ 1 LSB | 0.039 | ss_cold | schematic, extracted cdac and comparator | wake_tone | met |
| `model_k` | project | 64 times the model's LSB-unit weight against its MSB unit, against K measured on the core the k testbench's way, the worse side (model against transistors) | ≤ 0.002 | 1e-06 | tt | model | model | met |
| `flow_lu_b` | project | N+ areas outside a well farther than 20 um from a substrate tie (LU.b) in the logic's GDS, by the project's own script | ≤ 0 | 0 | tt | routed netlist | flow | met |
| `flow_spacing` | project | wide-metal spacing violations (Metal1 to Metal5 and TopMetal2) in the logic's GDS, by the project's own script | ≤ 0 | 0 | tt | routed netlist | flow | met |
| `wakeup_after_run` | project | a conversion started from an enabled idle 312.5 ns after a run of three ends, against the run's last conversion of the same input, resolved to a tenth of an LSB from the top-node residue; a conversion that has not converged or whose code lies more than 1 from the settled code counts as its code against the settled input (transistors) | ≤ 1 LSB | 0.003 | ss_cold | schematic, extracted cdac and comparator | wakeup | met |
| `powerdown_supply_ends` | project | analog supply and reference current in power-down, taken from a transient, at both ends of the supply range at each corner (transistors) | ≤ 2 µA | 1.479 | ff_hot vdd=1.08 | schematic, extracted cdac and comparator | powerdown | met |
| `lsb_parasitic` | specification | capacitance of each LSB node to everything but its top node and its own LSB-array plates, in extracted unit capacitors, the worse side, measured by simulation (extracted) | ≤ 0.5 unit | 0.3239 | ff_hot | extracted | cdac | met |
| `lsb_coupling` | project | coupling of each LSB node to its top node beyond the one-unit bridge, in extracted unit capacitors, the worse side by magnitude, measured by simulation (extracted) | -0.01 to 0.01 unit | -0.0003665 | ff_hot | extracted | cdac | met |
| `unit_match` | project | largest \|ratio - 1\| of the LSB-array unit (its plates' capacitance to the LSB node over 63) and of the bridge (all capacitance between the LSB node and the top node) to the MSB unit (its plates' capacitance to the top node over 31), over both sides, measured by simulation (extracted) | ≤ 0.001 | 0.0003941 | ff_hot | extracted | cdac | met |
| `decision` | project | worst decision time for 0.5 mV (0.25 LSB) at an input common mode of VCM - 10 mV, on the extracted comparator | ≤ 10 ns | 3.806 | ss_cold | extracted | comparator | met |

Rows not met, with their reasons from the pending list:

- `sampler_stress` (unmet, pending): Unmet after four recorded attempts (doc/attempts/sampler_stress_1.md to _4.md). The sampler testbench takes the largest gate-to-drain and gate-to-source voltage of every transistor of both samplers, off devices included, over VDDA, across conversions at +-1 V, a 5 us idle and three power-down edges. Best figure: 1.039 (tt), 1.038 (ss_cold), 1.043 (ff_hot), from signoff sim signoff/adc.toml sampler --corner C --samples 0 at each corner, after attempt 4 reset the LSB nodes to half of VREF (the N LSB node no longer stands near 1.1 V against its off reset gate) and damped the boost nodes. Reason: what is left are dips of 40 to 60 mV below VSS on nodes held at VSS that face VDDA across a gate, the sampling gate during the testbench's 1 V input steps in 0.1 ns and as the plates fall in power-down, the reset gates as reset rises from idle, and ron_b as pd_b falls. A held node must move to carry the current that an edge couples into it, so damping shrinks the dip and cannot remove it, and a limit of exactly VDDA leaves no room for it. Boost capacitors charged a little below VDDA would give that room at the cost of overdrive at ss_cold, and have not been tried.
- `sampler_stress_vds` (unmet (stretch)): 1.58142 (at most 1) at ss_cold; 3 values from 1.277 to 1.5814, 3 outside
- `comparator_offset` (unmet (stretch)): 16.56821 mV (at most 10) at tt, 3sigma of 10 samples; 2 values from -12.968 to 16.568, 1 outside

<!-- End of the part generated by doc/datasheet.py. -->

## What was not verified

- Only the cdac and the comparator are drawn. The samplers, the drivers and the VCM source are simulated as schematics with junction areas and estimated wire loads, and no wiring between the blocks was extracted.
- ngspice has no periodic noise analysis and its devices are silent in transient. The comparator noise is an estimate from .noise of the frozen integration phase, and noise enters the SNDR only through the model.
- DNL and SNDR come from the real-number model, not from transistor-level runs. The model is compared with the transistors on the eight-point set only.
- The logic runs as RTL through d_cosim in the converter testbenches. Its result from the OpenROAD flow is timed on its own and is not simulated with the analog blocks, and no digital power or leakage is simulated.
- The converter testbenches (convert, wakeup, wake_tone, powerdown, stress_modes) were not run at the crossings, only at the three signed-off corners.
- Mismatch was run on the transistors with five draws of the convert testbench and ten of the comparator offset testbench, both at tt.
- The rows that are still open are listed above with their reasons, as they stand in the pending list.
- The model's SNDR uses one mismatch draw with noise on, not the worst of the 100 draws, and its sampler error is a static polynomial sized from the tone near fs/2, so the fs/10 tone gets the same harmonics. The comparator's offset is not a model parameter (it stays 0), and VCM is ideal in the model.
- `model_k` compares the model's LSB weight with K from the same kind of AC simulation of the same netlist, so it shows that the model reads its weights consistently, not that the model predicts the transistors. The agreement row's differing codes come from points that lie close to an ideal transition (vd = 0.75 V is code 884.0 exactly), where one code of difference is expected.
- The sampler's stress row judges gate against drain and gate against source of every transistor of both samplers. The largest drain-to-source voltage is printed beside it (row `sampler_stress_vds`, stretch) and is not bound. It is set by the sampling gate discharge's cascode as it turns on.
- Input current, conversion energy and power-down input leakage are measured at the three corners only, on the convert, wakeup and powerdown testbenches.
- The energy of a conversion in a run was measured at one DC input only.

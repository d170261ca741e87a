# liven-bridge datasheet: 10-bit 1 MS/s SAR ADC for IHP SG13G2

liven-bridge is a fully differential charge-redistribution SAR ADC hard macro for IHP SG13G2. It converts a ±1.0 V differential input around a 0.5 V common mode to 10 bits at 1 MS/s, from a 16 MHz clock and a 1.0 V reference. The macro is meant to be woken for short bursts and kept in power-down in between. It needs no clock to power down, and a conversion started 1 µs after enable returns a valid code.

Each side has a split capacitor DAC whose bridge is a single unit cap_cmim capacitor with no terminating unit. The LSB array therefore falls a little short of one MSB step, and the converter makes 11 decisions (5 in the MSB array, 6 in the LSB array). The logic weights the LSB-array result by a constant K, measured on the extracted array with its samplers, and rounds to 10 bits. A unit bridge matches the array's other units, so the converter has none of the periodic DNL error at every 32-code boundary that a fractional bridge leaves.

Features:

- 10 bits at 1 MS/s, 16 clock cycles a conversion, one decision a cycle
- fully differential input sampled on the bottom plates of the MSB array through bootstrapped NMOS switches, so top-plate parasitics cause no gain error
- unit-bridge split CDAC with a common-centroid drawn array and a ring of dummies
- StrongARM comparator followed by an SR latch
- switchable VCM divider with a fast leg for wake-up, and a power-down that needs no clock
- SystemVerilog sequencer and correction logic

## Block diagram

![Block diagram](block_diagram.png)

The samplers connect VINP and VINN to the MSB bottom plates of their side while the reset switches hold the top and LSB nodes at VCM. After the sampling instant the DAC drivers apply the trial patterns, the comparator compares top P with top N, and sar_logic registers each decision. The LSB array is never sampled. It is held at its middle setting (the 32-unit plate at VREF on the P side, the complement on N) while the input is tracked, so the LSB nodes stay within the rails. The logic's outputs enter the analog blocks through each block's own input buffers.

The cdac is the only drawn block. Its two sides are interleaved about the array's centre and surrounded by dummies (picture made by layout/picture.py from the GDS of layout/cdac.py):

![Drawn cdac](cdac_layout.png)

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
| top, lsb | inout | top and LSB nodes, reset to vcm through boosted switches |
| vcm | in | common mode from vcm_source |
| sample | in | bootstrapped switches on |
| reset | in | top and LSB nodes held at vcm |
| pd | in | power-down: reset switches open, leakers take the top and LSB nodes down with vcm |
| vdda, vssa | supply | analog supply |

comparator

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
| pd | in | opens the divider and clamps vcm to VSS |
| fast | in | vcm_fast, turns on the low-impedance leg |
| vdda, vssa | supply | analog supply |

sar_logic

| port | direction | description |
|---|---|---|
| clk, rst_n, enable, start | in | the macro's logic pins |
| cmp | in | comparator decision |
| reset | out | top and LSB nodes held at VCM; falls at the cycle-3 falling edge, the sampling instant |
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
| cycle 0 falling | high | low | high | tracking starts (187.5 ns), top and LSB nodes held at VCM |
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

<!-- Generated by doc/datasheet.py from no run yet. Do not edit between these markers. -->

This part is written by doc/datasheet.py from the build folder of a whole `signoff run` (`make datasheet RUN="..."`). It has not been generated yet.

<!-- End of the part generated by doc/datasheet.py. -->

## What was not verified

- Only the cdac is drawn. Every other block is simulated as a schematic with junction areas and estimated wire loads, so no parasitics beyond the array were extracted.
- ngspice has no periodic noise analysis and its devices are silent in transient. The comparator noise is an estimate from .noise of the frozen integration phase, and noise enters the SNDR only through the model.
- DNL and SNDR come from the real-number model, not from transistor-level runs. The model is compared with the transistors on the eight-point set only.
- The logic runs as RTL through d_cosim in the converter testbenches. Its result from the OpenROAD flow is timed on its own and is not simulated with the analog blocks, and no digital power or leakage is simulated.
- The converter testbenches (convert, wakeup, wake_tone, powerdown, stress_modes) were not run at the crossings, only at the three signed-off corners.
- Mismatch was run on the transistors with five draws of the convert testbench and ten of the comparator offset testbench, both at tt.
- The rows that are still open are listed above with their reasons, as they stand in the pending list.

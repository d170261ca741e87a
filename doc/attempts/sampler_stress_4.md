# sampler_stress, attempt 4: the LSB nodes reset to half of VREF, and the boost nodes damped

The largest pair at ss_cold after attempt 3 was not a logic bump. At cycle 4 the logic sets the P LSB array to 000000 and the N array to 111111, so with the LSB nodes reset to VCM the N node sat near VCM + 0.49 V, about 1.1 V, through every MSB decision, against an off LSB reset gate. This attempt removes that at its cause and then damps what is left on the boost nodes.

## What was changed

The LSB nodes are now reset to a level of their own, half of VREF. They are no comparator inputs, and the constant charge that the level leaves on each bridge is the same on both sides, so it moves no code. The VCM divider has a second tap (`half`) in both legs: the third unit of the weak leg is split in two, and so is the third unit of the fast leg. The node has 2.7 pF of its own decoupling and its own stacked power-down clamp, as vcm has. The fast leg's tap reaches `half` through a 10 µm by 0.5 µm NMOS switch on fast_en. Tied directly, the idle fast leg's 490 Ω between the two taps shorted the weak leg's 39 kΩ, and both nodes sat at 0.56 V in the first try. adc_core routes `half` to both samplers, where it feeds the LSB reset switch, the lift of the LSB boost's bottom plate and the LSB power-down leaker. The top nodes are still reset to VCM.

The boost nodes were then damped:

- A 14 fF capacitor on the top reset gate, as the trim already does on the LSB gate. As reset rises from idle, the discharge lets go of the gate before the pass device conducts, and ron_b and the pass device's gate, both falling, kicked the floating gate 60 mV below VSS at ss_cold against its boost plate at VDDA.
- A device on pd beside each gate discharge (sampling, top and LSB), which holds the gate harder while the plates fall in power-down and drag the top nodes and plates with them.
- About 14 fF on the sampling pass device's gate and a 4 µm bottom-plate ground device (it was 2 µm). The pass device turned on in about 0.1 ns, and the charge moving from the boost capacitor to the gate pulled the bottom plate 67 mV below VSS at ff_hot.

These were tried and dropped, each from a run of the testbench's deck with every pair printed:

| change | largest pair | why it was dropped |
|---|---|---|
| both reset gates discharged from rgnd, 1 ns late on both edges | 1.038 (ss_cold), 1.052 (ff_hot) | the wake kick went, but in power-down from idle the gate stayed boosted while the plates dragged the top node down (1.136 at ff_hot, before a pd device was added), and as reset falls the bottom plate was grounded before the gate had discharged |
| the discharge held from rgnd as well as from ron_b | 1.100 (ss_cold) | for 1 ns the pass device and the discharge fought, which drained the LSB boost capacitor and pulled its bottom plate 0.11 V below VSS |
| a capacitor from ron to each reset gate, against the kick | 1.260 (ss_cold) | in power-down from idle the gate's discharge coupled back into ron |
| sampling discharge devices of 6 µm | 1.045 (ss_cold) | the dip from an input step halved, but the kick from son_b as tracking starts doubled |

The testbench judges the same pairs as before: gate against drain and gate against source of every transistor of both samplers, off devices included, each pair of nets once. `python3 measure/stress.py` writes them into `benches/sampler.sp` from `cells/sampler.spice` (106 pairs for each sampler's 100 transistors), and a test holds the deck to the cell. Beside the row the testbench prints `vds_ratio`, the largest drain-to-source voltage of every transistor of both samplers over VDDA (64 pairs a sampler), which the stretch row sampler_stress_vds reports.

## Results

Each figure is from `signoff sim signoff/adc.toml sampler --corner C --samples 0` on the final cell, with a second simulation beside it on the machine.

| corner | stress_ratio | largest pairs | vds_ratio | time |
|---|---|---|---|---|
| tt | 1.039 | LSB reset gate 46 mV below VSS against its boost plate at VDDA, and the top reset gate 43 mV, as reset rises from idle (0.28 and 7.28 µs) | 1.431 | 300 s |
| ss_cold | 1.038 | sampling gate 41 mV below VSS against VDDA on the cascode's gate and on its boost plate, as the input steps by 1 V in 0.1 ns (0.85 and 2.80 µs) and as tracking starts (0.29 and 1.29 µs) | 1.581 | 267 s |
| ff_hot | 1.043 | sampling gate 57 mV below VSS as the plates fall after enable falls behind a full-scale conversion (8.23 µs) | 1.277 | 279 s |

For comparison, attempt 3 gave 1.059, 1.063 and 1.056. At every corner the largest drain-to-source voltage is the sampling gate discharge's cascode (xm_sb_off1) as it starts, with the gate still at VIN plus the boost and its source already pulled to VSS. The next is the 1-unit plate's sampling switch on side N, 1.47 VDDA at ss_cold as enable falls in conversion P.

The testbench's other figures did not move much. At ss_cold the top error is 0.21 mV (0.20 mV with the cell and testbench of attempt 3, rerun on this machine), the LSB error, now against `half`, 1.30 mV (1.29 mV against VCM), the plate error 3.28 mV (3.88 mV) and the lowest boost share 0.998 (0.998), and the power-down current is 0.3 nA (0.4 nA). At tt the top reset gate stands 1.054 V above VCM while reset is high. It stood 1.128 V above it before the damping capacitor.

In the convert testbench at tt the LSB nodes now stay within −0.11 V and 1.02 V (P from −0.11 to 0.96 V, N from −0.08 to 1.02 V), where the cells of attempt 3, rerun on this machine, went from −0.03 V to 1.11 V. At ss_cold they stay within −0.02 V and 1.01 V. The swing of each node is about 1.13 V wide with the top node's share through the bridge, so a level of VREF/2 puts it a little below VSS at the bottom, far from forward bias, and below VDDA at ss_cold at the top.

## Analysis

The LSB node no longer appears among the largest pairs at any corner. What is left are dips of 40 to 60 mV below VSS on nodes that are held at VSS and face VDDA across a gate: the sampling gate (against the cascode's gate at VDDA and against its boost plate charged to VDDA) during the 1 V input steps, as tracking starts and as the plates fall in power-down, the reset gates as reset rises from idle, and the logic node ron_b as pd_b falls. A node held by a device has to move to carry the current that an edge couples into it, so capacitance, firmer holds and slower edges shrink the dip and cannot remove it. With the limit at exactly VDDA, every such node misses by its dip. Meeting the row would need margin built into the bootstrap, for example boost capacitors charged a little below VDDA at the cost of overdrive at ss_cold. That was not tried in this attempt, so the row stays pending with these figures.

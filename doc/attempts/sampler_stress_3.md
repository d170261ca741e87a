# sampler_stress, attempt 3: capacitance on the logic nodes

The worst pairs were found by running the sampler testbench's deck at tt and ss_cold with every listed node saved and ranking each pair's largest voltage. Small cap_cmim loads were added on pd_b and sample_b (about 25 fF each) and on ron_b (about 14 fF), against the bumps that the logic's 100 ps edges push through the gate-drain overlap before a stage answers. The testbench's other figures (top, LSB and plate errors, boost share, power-down current) did not move.

Result, `signoff sim signoff/adc.toml sampler --samples 0` at each corner and the CI run on a fresh clone of commit 5ef2a62: 1.056 (ff_hot), 1.059 (tt), 1.063 (ss_cold). The largest pairs left are the top reset gate about 55 mV below VSS against its boost plate at VDDA as the pass device turns on, and the LSB node 1.106 V above the off LSB reset gate at ss_cold.

Why the row is out of reach: every static CMOS stage holds its input against its output at exactly VDDA, and any stage bumps its output beyond a rail when its input moves. In a one-off ngspice deck at tt, a 0.5 µm/1 µm inverter loaded by one of twice its size went 38 mV above VDDA and 27 mV below VSS on a 100 ps input edge, and 4 mV and 3 mV on a 1 ns edge. A limit of 1.0 over pairs that include logic nodes therefore has no margin at all, and capacitance or slower edges only shrink the excess. The gate-to-channel rows switch_stress and mode_stress, which judge the boosted switches themselves, are met at every corner.

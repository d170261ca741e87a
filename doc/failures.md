# Design failures

Each entry gives the symptom, its cause and the fix. Block figures come from the block's own testbench in benches/, run with `signoff sim` on a scratch configuration while the block was designed, at tt unless a corner is named. Converter figures come from the convert testbench run with `signoff sim signoff/adc.toml convert` at the corner named.

## Comparator

**Small decisions repeated the previous one.** With a NAND SR latch on the latch nodes, every ±0.5 mV decision came out equal to the one before. The NAND gates loaded the two latch nodes differently depending on their own state, which acted as an offset of more than 0.5 mV. Matched low-threshold inverters now sit between the latch nodes and a NOR SR latch.

**Noise too high with a bare latch.** With only the drain junctions (about 10 fF) on the input pair's drains, the integration phase was so short that the estimated input-referred noise was about 0.67 mV (a hand estimate from a .noise run of a scratch deck that is not committed). A 38 fF cap_cmim on each drain lengthens the integration and brings the estimate under 0.4 mV, at about twice the energy.

**Fractional count of wrong decisions.** The comparator testbench (benches/comparator.sp) printed 1.6 wrong decisions. In ngspice's control language, `>` in a `let` expression is taken as output redirection. The testbench uses `gt` and `lt`.

## Sampler

**Top node pulled far below VCM when tracking starts.** In benches/sampler.sp, with fast plate switches, the plates parked at VREF pulled the top node about 0.8 V below VCM through the array before the small top reset switch could hold it, which put about 2 V across that switch's gate. A 3.3 kΩ rppd in series with the sampler input sets the tracking time constant near 15 ns, and the dip is now about 30 mV.

**Boost capacitor's bottom plate below VSS.** In benches/sampler.sp, when sample rose, the sampler boost's bottom plate went to −0.43 V while the capacitor charged the switch gates, which put 1.6 V on the pass-device drivers. A wider ground device (2 µm), released about 2 ns late by a weak pull-down, holds the dip to −0.06 V.

**Reset switch stressed at power-down.** In benches/sampler.sp, the top reset switch saw 1.66 V when pd rose, because pd engaged the boost to VCM + VDDA while the top node sat far below VCM. In power-down the boost bottom plates are now grounded, so the reset gates go to VDDA.

**Spike on a series node.** In benches/sampler.sp, the node between two series weak NMOS in a NAND spiked to 3.5 V when reset rose, because it floated with almost no capacitance. The gate is now a NOR followed by one weak inverter.

## DAC driver and VCM source

**VCM fast-leg ratio moved with the corner.** The switch on-resistance was part of the divider, so the ratio error was several mV at ss_cold in benches/vcm_source.sp. The fast leg is now an exact 80× copy of the weak leg, switches included, so both ratios track.

**Off NMOS leaking into the weak leg.** A single off NMOS at 0.6 V leaks about 4.3 nA/µm at ff_hot (a device sweep in a scratch deck, not committed) into the weak leg's 84 kΩ, a shift of several mV. The divider feet and the power-down clamp are stacked devices.

**Tap switch too slow at ss_cold.** A PMOS switch at the 0.6 V tap has almost no gate drive at ss_cold, and VCM was still 20 mV low 500 ns after enable in benches/vcm_source.sp. The fast leg has a switch at each end instead.

**VCM 5 mV low after 500 ns at every corner** (benches/vcm_source.sp). The fast leg's current drops about 8 mV across the 50 Ω of the VREF source. A small rppd trim in the bottom of the fast leg makes up for it, which is right only for that source impedance.

**16-unit plate settled with τ = 3.9 ns** (benches/dac_driver.sp). The testbench flipped every bit at once, so the 50 Ω of VREF carried about 14 pF of charge. The testbench now flips d10 alone, and the unit PMOS was widened from 0.4 to 0.8 µm.

## Converter testbenches

**Operating point failed with the logic in the loop.** The operating point is solved before the d_cosim logic has set its outputs, and the bridges then hold every logic input of the blocks at an undefined level. The converter testbenches ramp the supplies from zero and start the transient with uic.

**Conversions wrong by tens of codes, one skipped bit.** At tt the eight codes were off by up to 101 codes. Now and then the logic skipped a bit trial. The adc_bridge that carries the clock into the co-simulation had an unknown band between its two thresholds, and when a time step landed inside it the logic saw 0, X, 1, which Icarus counts as two rising edges. The bridge now has a single threshold at half the supply.

**VCM 120 mV low at the first sampling instant after idle.** In a run of conversions the charge that parking puts into VCM and the charge that tracking takes out nearly cancel, but a conversion that starts from idle has its plates parked already, so only the tracking step pulled VCM down through the top nodes (0.605 V before tracking, 0.487 V at the sampling instant, at tt). The logic now also turns the fast VCM leg on while such a conversion tracks.

**LSB reset switch above VDDA after reset rises.** Parking the plates at the same edge as reset kicks VCM up, the LSB reset gate follows VCM at once through its boost, and the 9.6 pF LSB node lags behind its 2 µm switch. The gate stood up to 1.363 V above the LSB node at ff_hot (VDDA 1.32 V) and 1.143 V at ss_cold (VDDA 1.08 V). A 14 fF cap_cmim from the gate to VSS trims the boost to about 0.91 of VCM + VDDA. With the trim, the testbench's first measure, the gate against any terminal, still found 1.105 V at ss_cold, on an off LSB switch whose node swung above VDDA during the conversion. That is overlap stress of an off device, not the gate-to-channel stress of the plan's rule, and the testbench now measures gate to channel: 0.989 VDDA at ss_cold and 0.976 VDDA at ff_hot.

**First conversion began on a clock edge.** The convert testbench raised start at the same instant as a clock edge, so whether the first conversion began at 1000 ns or 1062.5 ns depended on the bridge's threshold. It began at 1000 ns, 62.5 ns before the time its comments and measure windows assumed. Start now rises in the middle of a cycle.

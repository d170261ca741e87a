# Design failures

Each entry gives the symptom, its cause and the fix. Block figures come from the block's own testbench in benches/, run with `signoff sim` (on a scratch configuration for the first cut) at tt unless a corner is named. Converter figures come from the convert testbench run with `signoff sim signoff/adc.toml convert` at the corner named.

## Comparator

**Small decisions repeated the previous one.** With a NAND SR latch on the latch nodes, every ±0.5 mV decision came out equal to the one before. The NAND gates loaded the two latch nodes differently depending on their own state, which acted as an offset of more than 0.5 mV. Matched low-threshold inverters now sit between the latch nodes and a NOR SR latch.

**Noise too high with a bare latch.** With only the drain junctions (about 10 fF) on the input pair's drains, the integration phase was so short that the estimated input-referred noise was about 0.67 mV (a hand estimate from a .noise run of a scratch deck that is not committed). A 38 fF cap_cmim on each drain lengthens the integration and brings the estimate under 0.4 mV, at about twice the energy.

**Noise margin at ff_hot.** With 38 fF on each drain the comparator_noise testbench at ff_hot estimated 0.441 mV with an integration time of 0.168 ns, because this corner has the largest current and so the shortest integration. The drain capacitors are now 7 µm × 7 µm cap_cmim (about 75 fF), and the estimate at ff_hot is 0.335 mV.

**Wrong decisions from the time step.** With the larger drain capacitors and a 100 ps step limit, the comparator testbench at ff_hot gave 11 wrong decisions and a 63.4 ns decision time, because the coarse steps let 0.5 mV decisions flip during regeneration. With a 20 ps limit it gives 0 and 1.04 ns, and 5, 10 and 20 ps agree within 1%.

**Offset runs stopped on the time step.** Two of the ten draws of the comparator_offset testbench stopped with "timestep too small" at the input. The testbench runs with trtol=2, and a reference draw with a 20 ps step gave the same offset.

**Fractional count of wrong decisions.** The comparator testbench (benches/comparator.sp) printed 1.6 wrong decisions. In ngspice's control language, `>` in a `let` expression is taken as output redirection. The testbench uses `gt` and `lt`.

**Wrong decisions on the first drawn comparator.** The first extracted cut made 6 wrong decisions at tt (`signoff sim signoff/adc.toml comparator --corner tt`). The clock coupled 3.9 and 5.0 fF into the two latch nodes, because their lines ran beside the clock line over unequal lengths, and the differential tracks had different neighbours. Shield tracks between the differential pairs, latch lines moved away from the clock with equal reach, and paired stubs drawn to equal length brought the wrong decisions to 0 at every corner.

**Noise testbench blind on the extracted netlist.** The comparator_noise testbench named the input pair's devices to check their share of the noise, and the extracted netlist renames its devices. It now checks the whole block's share.

**Offset testbench read a valid output as missing.** On the drawn comparator the output read −0.6 mV and was taken for the −1 sentinel of a missing crossing, so no draw gave an offset. The threshold is now −0.5 V.

**AC vector not found after .noise.** `.noise` takes the next AC plot name, so the AC run that measures the drain capacitance was named ac2. The AC run now comes before `.noise`.

**Drawing the comparator disarmed its planted fault.** Once the comparator has its layout key, a patch to cells/comparator.spice changes nothing that is simulated (as R17 found for the cdac). The integration capacitors are now left out of the layout script, with `build = "make gds"`. With the extracted wiring (about 10 fF a drain) the model still gave 57.2 dB at ff_hot without them, so the fault is aimed at the comparator_noise row (0.60 mV at tt, 0.87 mV at ff_hot).

**Small systematic offset in the drawn comparator.** The extracted comparator decides as if it had 0.11 mV of offset at tt (0.075 at ss_cold, 0.15 at ff_hot), printed as `systematic_offset_mv` by the noise testbench. Magic gives drain_p 0.10 fF more to the substrate than drain_n (4.646 against 4.545 fF), and the extra follows whichever drain owns the outer fingers of the pair. Mirroring the layout, reordering tracks, more dummies and a two-row pair did not remove it. It is well under the 0.5 mV of the decision testbench and common to every code.

**Comparator testbenches stopped at a crossing.** With the drawn comparator, both comparator testbenches stopped on "timestep too small" at the second clock edge at ss with bcs passives (`make crossings`, ss_passives_bcs), where the schematic had passed. A 10 ps step limit instead of 20 ps lets them finish (3.51 ns decision, no wrong decision there), and the clock now comes through 50 Ω.

## Sampler

**Top node pulled far below VCM when tracking starts.** In benches/sampler.sp, with fast plate switches, the plates parked at VREF pulled the top node about 0.8 V below VCM through the array before the small top reset switch could hold it, which put about 2 V across that switch's gate. A 3.3 kΩ rppd in series with the sampler input sets the tracking time constant near 15 ns, and the dip is now about 30 mV.

**Boost capacitor's bottom plate below VSS.** In benches/sampler.sp, when sample rose, the sampler boost's bottom plate went to −0.43 V while the capacitor charged the switch gates, which put 1.6 V on the pass-device drivers. A wider ground device (2 µm), released about 2 ns late by a weak pull-down, holds the dip to −0.06 V.

**Reset switch stressed at power-down.** In benches/sampler.sp, the top reset switch saw 1.66 V when pd rose, because pd engaged the boost to VCM + VDDA while the top node sat far below VCM. In power-down the boost bottom plates are now grounded, so the reset gates go to VDDA.

**Spike on a series node.** In benches/sampler.sp, the node between two series weak NMOS in a NAND spiked to 3.5 V when reset rose, because it floated with almost no capacitance. The gate is now a NOR followed by one weak inverter.

**Switch closed across a power-down edge.** In benches/stress_modes.sp at tt the first-cut sampler on the refreshing logic put 1.2429 V between the top reset gate and top N (1.036 VDDA) as enable fell after a full-scale conversion, because pd closed the boosted switch while the falling plates dragged the top node about 1 V below VCM. The reset switches now stay open in power-down, and at ss_cold a 2 ns closing was removed by putting pd_b into the reset gate's enable, because the logic raises reset on the same edge as pd.

**Current through the boost in power-down.** Pulling the reset gates up in power-down through the discharge cascode latched the pass device's keeper against its pull-up, and the sampler testbench drew 198 µA at tt. The scheme went with the open switches in power-down.

**Floating top node on enable.** With the reset switches open in power-down, a top node that floated through power-down was lifted to 1.54 V by the parked plates on enable (sampler testbench, tt). Small stacked leakers now take the top and LSB nodes down with VCM in power-down. A single leaker conducted during conversions and moved a full-scale code to 966 (stress_modes, ff_hot), so each is a stack of two with its lower gate at VSS outside power-down. At ss_cold the stack was too weak and the top node stayed at 0.55 V through power-down, so the lower gate is passed by an NMOS and a PMOS.

**Top node kicked at park.** With a 2 ns release of the reset boost ground, the parked plates kicked the top node to 1.506 V (sampler testbench, tt). The release now takes about 1 ns.

**Sampler testbench stopped on the time step** at 2312.5 ns at tt with a 0.1 ns step limit. It runs with a 1 ns limit.

**Stress ratio above 1 on logic nodes** (row sampler_stress, `signoff sim signoff/adc.toml sampler --samples 0` at each corner). The testbench takes the largest voltage between the listed terminals of every sampler device over VDDA. The first cut gave 1.167 to 1.356. Driving the boost grounds through RC delays on both edges and opening the reset switches in power-down took it to 1.060 (ff_hot), 1.080 (tt) and 1.104 (ss_cold). What was left were bumps beyond the rails on logic nodes. The worst, ron_b at −0.112 V at ss_cold, came from pd_b falling while the NAND's pull-down stack let go, and sample_b went 80 mV above VDDA on the logic's 100 ps edge. Small cap_cmim loads on pd_b, sample_b and ron_b (25, 25 and 14 fF) brought the ratio to 1.056 (ff_hot), 1.059 (tt) and 1.063 (ss_cold), with the testbench's other figures unchanged. The rest is the same kind of bump on the reset gates when their pass devices turn on (tg about 55 mV below VSS against a boost plate at VDDA) and the LSB node 1.106 V above an off LSB reset gate in full-scale conversions at ss_cold. In a one-off ngspice deck at tt, not kept in the project, a 0.5 µm/1 µm inverter loaded by one of twice its size went 38 mV above VDDA and 27 mV below VSS on a 100 ps input edge, and 4 mV and 3 mV on a 1 ns edge. Any static CMOS stage holds its input against its output at exactly VDDA, so every such bump counts against a limit of 1.0 with no margin, and the row stays unmet with its best figure.

**No residue from a two-node measure.** `meas ... v(xadc.topp,xadc.topn)` failed with "no such vector" in the wake_tone testbench. The testbenches take the difference into a vector first.

**The N LSB node at 1.1 V through every MSB decision.** With the LSB nodes reset to VCM, the starting pattern (P LSB array at 000000, N at 111111) left the N node near VCM + 0.49 V, above VDDA at ss_cold and against its off reset gate (sampler_stress 1.063 at ss_cold after three attempts). The LSB nodes are now reset to a tap of their own at VREF/2 and stay within −0.11 V and 1.02 V in the convert testbench at tt.

**Stale reference in the sampler testbench.** After the change the LSB error still read against VCM and showed 96.8 mV at tt. It now reads against the half tap.

**Reset gates discharged from the delayed ground.** Discharging both reset gates from rgnd (1 ns late on both edges) removed the kick as reset rises, but in power-down from idle the top gate stayed boosted while the falling plates dragged the top node down (1.136 at ff_hot), and as reset falls the bottom plate was grounded before the gate had discharged (1.037 at ss_cold). The discharge stays on ron_b, with a device on pd beside it.

**Discharge and pass device fighting.** Holding the discharge from rgnd as well as from ron_b let the pass device and the discharge fight for 1 ns, which drained the LSB boost capacitor and pulled its bottom plate 0.11 V below VSS (1.100 at ss_cold). Dropped.

**A capacitor from ron to each reset gate.** Meant to cancel the kick, it coupled the gate's discharge back into ron in power-down (1.26 at ss_cold). Dropped.

**Wider sampling discharge.** At 6 µm the dip from an input step halved, but the kick from son_b as tracking starts doubled (1.045 at ss_cold). Back to 3 µm.

**Sampler testbench out of time on a slower machine.** In the CI run on a fresh clone of commit 8ad56e1, the sampler testbench had not finished after its 10 minutes at any corner, so sampler_stress and sampler_stress_vds gave no value. Alone on one core (`signoff sim signoff/adc.toml sampler --corner tt --samples 0`) it also stopped at 10 minutes. The deck had not changed since the CI run of commit ea46a92, where it took 3.7 to 4.0 minutes. Every testbench took 2.3 to 2.8 times as long in the later run, and the whole run 363 CPU-minutes against 152, with the same decks. The testbench runs 10.8 µs with a 1 ns step limit and the default charge tolerance, which the converter testbenches raised to 0.1 fC. Not fixed yet: its run time has not been brought down, and the row stays in the pending list.

## DAC driver and VCM source

**VCM fast-leg ratio moved with the corner.** The switch on-resistance was part of the divider, so the ratio error was several mV at ss_cold in benches/vcm_source.sp. The fast leg is now an exact 80× copy of the weak leg, switches included, so both ratios track.

**Off NMOS leaking into the weak leg.** A single off NMOS at 0.6 V leaks about 4.3 nA/µm at ff_hot (a device sweep in a scratch deck, not committed) into the weak leg's 84 kΩ, a shift of several mV. The divider feet and the power-down clamp are stacked devices.

**Tap switch too slow at ss_cold.** A PMOS switch at the 0.6 V tap has almost no gate drive at ss_cold, and VCM was still 20 mV low 500 ns after enable in benches/vcm_source.sp. The fast leg has a switch at each end instead.

**VCM 5 mV low after 500 ns at every corner** (benches/vcm_source.sp). The fast leg's current drops about 8 mV across the 50 Ω of the VREF source. A small rppd trim in the bottom of the fast leg makes up for it, which is right only for that source impedance.

**VCM 14 mV high at ff and 1.08 V.** At the crossing ff_hot_low, `signoff sim crossings/adc.toml vcm_source` put VCM at 614.2 mV with the weak leg alone, against 602.6 mV at tt. Stacking the vref switches, on the guess that the off fast switch leaked, changed little (612.1 mV). The cause was the foot, four stacked 0.3 µm NMOS with their gates at VDDA below the tap, at about 14 kΩ. The foot is now two 0.6 µm devices with a 6 kΩ rppd trim below the tap, and the row vcm_level holds VCM within 10 mV at both supply ends (4.9 mV at ff_hot and 1.08 V).

**Level checks skipped in the driver testbench.** ngspice's compose read the list "0.1 -1" as the expression 0.1 − 1, so a marker of −1 for plates that are not judged swallowed its neighbour. The marker is 9.

**16-unit plate settled with τ = 3.9 ns** (benches/dac_driver.sp). The testbench flipped every bit at once, so the 50 Ω of VREF carried about 14 pF of charge. The testbench now flips d10 alone, and the unit PMOS was widened from 0.4 to 0.8 µm.

**Half tap shorted by the idle fast leg.** With the fast leg's half tap tied straight to the weak leg's, the idle fast leg's 490 Ω between the VCM and half taps shorted the weak leg's 39 kΩ, and both nodes sat at 0.56 V (`signoff sim signoff/adc.toml vcm_source --corner tt`). The fast leg now reaches the half node through an NMOS switch on fast_en.

## Drawn cdac

**p of 0.507 on the first draft** (`signoff sim signoff/cdac.toml cdac --corner tt`). The first draft had many small top plates joined by TopMetal2 lines, and the extraction gives every TopMetal1 and TopMetal2 edge 20 to 35 aF/µm to the substrate whatever lies below, so 72 fF of the LSB node went to the substrate. The LSB node is now a few TopMetal1 strips over its own block, and p is 0.150 at tt.

**Bridge coupled to its LSB plates.** With the bridge inside the LSB block, its bottom plate (the top node) coupled 3.2 fF to the neighbouring 32-unit plates in the netlist from `signoff extract`, which adds to that bit alone (about 0.7 LSB) and cannot be corrected by K. The bridge sits in the column of dummies beside an empty place, and the LSB plates' direct coupling to the top node is 7 aF.

**No figures from the cdac testbench.** Vectors set with let are lost when the next ac analysis starts a new plot. The testbench keeps its results in control variables.

**LSB units 1.3% larger than the MSB units.** The k testbench gave K = 1.0105 at tt on the first drawn array, against 1.0007 from the schematic's estimated wire loads. The cdac testbench printed 153.8 fF for an LSB unit against 151.8 fF for an MSB unit, because the LSB node's TopMetal1 strip covered each LSB unit's whole bottom plate and its rim, while an MSB unit had a small top plate inside its MIM. That is 13 times the unit's random sigma, and it put about −0.33 LSB of DNL at every 32-code boundary, which the 10-bit rounding cannot remove. Every unit (MSB, LSB, bridge and dummy) is now one cell: a 1.9 µm TopMetal1 pad with one Vmim inside the MIM at the edge facing its TopMetal2 line, and the same bottom plate and tab. Row `unit_match` holds the LSB unit and the bridge to the MSB unit within 0.1% (0.036% at tt, `signoff sim signoff/cdac.toml cdac`).

**p doubled with equal units.** With the LSB node on TopMetal2 lines like the top nodes, p rose from 0.15 to 0.29 unit at tt (0.32 at ff_hot), because Magic charges every TopMetal edge to the substrate at 31 to 37 aF/µm whatever lies below it. In the old strips that edge charge fell on the LSB plates and counted as unit weight. One TopMetal2 line per row gave p = 0.555, and TopMetal1 lines did not lower it. A line for each pair of rows gives 0.29, inside the 0.5 limit. The bridge's line 1 µm from the top-node spine gave c = 0.0012 (the bridge 0.12% large); at 9 µm it is 0.0003. Dummy ties 0.2 µm apart failed TM1.b.

## Converter testbenches

**Operating point failed with the logic in the loop.** The operating point is solved before the d_cosim logic has set its outputs, and the bridges then hold every logic input of the blocks at an undefined level. The converter testbenches ramp the supplies from zero and start the transient with uic.

**Conversions wrong by tens of codes, one skipped bit.** At tt the eight codes were off by up to 101 codes. Now and then the logic skipped a bit trial. The adc_bridge that carries the clock into the co-simulation had an unknown band between its two thresholds, and when a time step landed inside it the logic saw 0, X, 1, which Icarus counts as two rising edges. The bridge now has a single threshold at half the supply.

**VCM 120 mV low at the first sampling instant after idle.** In a run of conversions the charge that parking puts into VCM and the charge that tracking takes out nearly cancel, but a conversion that starts from idle has its plates parked already, so only the tracking step pulled VCM down through the top nodes (0.605 V before tracking, 0.487 V at the sampling instant, at tt). The logic now also turns the fast VCM leg on while such a conversion tracks.

**LSB reset switch above VDDA after reset rises.** Parking the plates at the same edge as reset kicks VCM up, the LSB reset gate follows VCM at once through its boost, and the 9.6 pF LSB node lags behind its 2 µm switch. The gate stood up to 1.363 V above the LSB node at ff_hot (VDDA 1.32 V) and 1.143 V at ss_cold (VDDA 1.08 V). A 14 fF cap_cmim from the gate to VSS trims the boost to about 0.91 of VCM + VDDA. With the trim, the testbench's first measure, the gate against any terminal, still found 1.105 V at ss_cold, on an off LSB switch whose node swung above VDDA during the conversion. That is overlap stress of an off device, not the gate-to-channel stress of the plan's rule, and the testbench now measures gate to channel: 0.989 VDDA at ss_cold and 0.976 VDDA at ff_hot.

**First conversion began on a clock edge.** The convert testbench raised start at the same instant as a clock edge, so whether the first conversion began at 1000 ns or 1062.5 ns depended on the bridge's threshold. It began at 1000 ns, 62.5 ns before the time its comments and measure windows assumed. Start now rises in the middle of a cycle.

**No faster convert run found.** Under the load of a whole CI run the convert and agree runs took up to 10.4 and 11.6 minutes. The convert deck of that run was run again by hand at tt: with KLU it took 574 s alone against 456 s with the default solver, and with reltol 1e-3 it took 338 s (three runs side by side) but five of the eight codes moved by 1 or 2. Neither was kept. ngspice lowers trtol to 1 whenever XSPICE devices are present, and an explicit trtol=7 does not stop it.

**Convert and agree over 10 minutes with the extracted comparator.** With the comparator extracted and the damped sampler, the convert testbench took 603 s at tt and agree 638 s, each with four other runs on the machine (`signoff sim signoff/adc.toml convert --corner tt`). A larger step limit (5 or 10 ns) saved only 2 to 4%. The default charge tolerance of 10 aC was what held the step down on the extracted femtofarad nodes. At 0.1 fC (`.option chgtol=1e-13` in benches/harness.spice) the run took 365 s against 577 s for the same deck beside it, with 21,500 accepted time points instead of 37,000, and every code equal at tt, ss_cold and ff_hot. The wakeup and wake_tone codes did not move either, and their fine codes moved by 0.01 LSB.

## Real-number model

**The correction moved no code at K = 1.0105.** On the first drawn array (k testbench, tt) the logic's code, round(32·M + K·L/2), equalled the code for K = 1 for every L up to 63, because K·L/2 stays within 0.33 of L/2 whenever K lies between 1 and 1 + 1/63, so the model printed the same DNL with and without correction (0.494 LSB at tt). The code at each MSB boundary was 0.67 LSB wide. That error came from the LSB units being 1.3% larger than the MSB units, not from the split array, and it went with the equal unit cells.

**Worst DNL not lower with equal units.** With every unit the same cell, K is 0.9947 at tt, the correction rounds down at every odd L, and the last code below each MSB boundary is wider by the shortfall 32·p/(64+p), about +0.16 to +0.20 LSB instead of the old −0.33. The worst |DNL| of the 100 draws went from 0.494 to 0.497 LSB at tt, 0.495 to 0.481 at ss_cold and 0.494 to 0.513 at ff_hot (`signoff sim signoff/adc.toml model` at each corner), with 100 of 100 draws under 0.8 LSB before and after, and the worst INL from 0.586 to 0.354 LSB. The worst draw has its largest random step on the positive side at code 511, which the old negative boundary step hid and the new positive one adds to. A lower p would bring the boundary step down, and four layout variants gave p between 0.29 and 0.41.

**A model of 3 ms a conversion.** The first model looped over every plate on each event, which would have taken about 100 minutes for 100 draws on a fine ramp. Running sums of C·V on each node, one decaying settling residue, and thresholds taken from the recorded decision residues brought a draw to under 1 s.

**Icarus limits met in the model.** `solve` is a SystemVerilog keyword ("Invalid module item"), functions cannot take `inout` arguments, a `case` on a string compiled but failed at run time with "%cmp/u operand width mismatch", and `realtoa` kept only six digits of a residue. The model uses `solve_nodes`, an if/else chain on parameter names and `$sformatf("%.12e")`.

**Bench script shadowed the model package.** `python3 benches/model.py` puts benches/ first on the path, so `from model import decks` imported the script itself. The model package has its own `__init__.py`.

**Sampler error fitted against the wrong input.** Once the sampler polynomial was in, the first-decision residues were no longer a straight line in the pin voltage. The fit now uses the sampled input and inverts it at the end.

**Settling error below reltol at ss_cold.** 31.25 ns after the step the error read −4e-6 of a step, below what reltol 1e-4 resolves. The settling deck samples every 0.5 ns up to 14 ns and extrapolates the last resolved part of the tail.

**Sampler deck's operating point failed at ff_hot.** With the damped sampler (pd devices beside each gate discharge and the half-VREF LSB reset), the model testbench's sampler deck stopped at ff_hot with "Transient op failed, timestep too small" on vinn (`signoff sim signoff/adc.toml model --corner ff_hot`), so no model row was measured there. The deck now ramps the supply from zero and starts with uic, as the converter testbenches do.

**Weights deck on a transient operating point.** Every AC run of the weights deck fell back to a transient operating point because the samplers' boost nodes have no DC path, and the deck took 56 s at tt. A 1 TΩ shunt on every node (`option rshunt`) took it to 33 s with the same responses to six digits (one-off run of the deck at tt outside signoff).

## Logic and flow

**Reset edge lost at time 0.** With rst_n declared 0 at time 0, Icarus may never see the reset edge, so the outputs read X until the first clock. The logic and reset testbenches drive reset at 1 ns. It is a simulation artefact and not a fault of the logic.

**Testbench hung on a missing sampling instant.** With the sampling moved to cycle 2 on a copy of the logic, the logic testbench waited for a sampling instant until its watchdog stopped it, with no "finished" line. It now waits at most 16 cycles and counts the miss as a failure.

**Icarus has no `iff` in event controls, and `before` is reserved.** The logic testbench counts sampling instants with a bounded wait and names its variables otherwise.

**140 hold buffers in the first flow run.** The constraints added 0.2 ns of hold uncertainty on top of the flow's 0.1 ns hold margin. With 0.05 ns the flow inserts 69.

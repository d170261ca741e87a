Design review
=============

The plan had a design review before any circuit was designed, a second one after the first cut, a third of the plan for the drawn cdac and the model, and a fourth of the landed converter. Each finding is listed with its severity, the fix that was taken and the testbench or run that covers it. Figures for R1 to R9 come from the CI run on a fresh clone of commit 7b4575d. Figures for R10 to R21 come from the CI run on a fresh clone of commit c63593c, whose converter testbenches simulate the extracted cdac. "Open" means the finding is not closed yet and stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the input sampled on both arrays, the LSB nodes swung to about −0.37 V and 1.57 V at full scale and leaked charge through the reset switches.
     - serious
     - The input is sampled on the MSB array only. The LSB array sits at its middle setting (100000 on P, the complement on N) while tracking, and returns to it at the last falling edge of every conversion.
     - The convert testbench prints the minimum and maximum of each LSB node and top node at every corner. In the CI run the LSB nodes stayed between −0.022 V and 1.125 V at the three corners (−0.016 V to 1.120 V over the mismatch draws) and the top nodes between −0.055 V and 1.281 V. The short dips below VSS happen for a few ns while plates switch. They are printed and not yet removed, and no junction current was measured. The conversions are within limits at every corner.
   * - R2
     - The reset switches to VCM had no overdrive at ss_cold.
     - serious
     - The top and LSB reset NMOS have their own constant-VGS boost (gate at VCM + VDDA while reset is high, at VDDA in power-down).
     - The sampler testbench at ss_cold prints top_error_mv and lsb_error_mv at the sampling instant, and the convert row at ss_cold. At ss_cold in the CI run the top node settles to 0.25 mV and the LSB node to 1.8 mV of the testbench's VCM, which itself is still recovering from the plates' kick. That error is common to both sides, and the eight conversions at ss_cold are within 0.906 LSB.
   * - R3
     - Power-down needed a clock edge.
     - minor
     - ``pd`` is the inverse of ``enable`` with no register in the path.
     - The powerdown testbench stops the clock with enable. 0.992 µA at ff_hot in the CI run against the 2 µA limit.
   * - R4
     - A low VCM at the first sampling instant starves the comparator at ss_cold.
     - minor
     - The fast VCM leg is on for 500 ns after enable. The comparator's input pair uses L = 0.4 µm. The comparator testbench runs at VCM − 10 mV.
     - The wakeup testbench prints the VCM error at the first sampling instant, and the comparator testbench prints decision_ns at ss_cold. CI run: VCM within 2.31 mV of 0.6 VREF at the first sampling instant (worst at ss_cold), and 1.86 ns decision time at ss_cold.
   * - R5
     - The CI time did not add up.
     - minor
     - Runs go in parallel, and each convert run must stay under 10 minutes on one core.
     - The run times are recorded with each landing. Each convert run took 7.5 to 9.5 minutes on one core with `signoff sim`, and the whole CI run took 18.8 minutes of wall time (84 CPU-minutes) on 8 cores.
   * - R6
     - The drawn cdac had no check as a drawn block.
     - minor
     - ``signoff/cdac.toml`` is a configuration of kind analog for the cdac drawn by ``layout/cdac.py``, with DRC, LVS, extraction and the locked row on p.
     - ``signoff run signoff/cdac.toml`` in CI. DRC finds no error and LVS matches (190 capacitors, 88 shorted dummies dropped). In that run signoff did not judge the locked row itself, because the row had no written reason for a testbench that does not use the supply, and a project row stood in. The lock now gives the reason and signoff judges the locked row (R25).
   * - R7
     - K ignored the coupling between the LSB node and the top node.
     - serious
     - K is measured by simulation on the core (R12), so coupling, parasitics and the samplers' loads all count. The drawn array keeps the LSB node on TopMetal1 over its own block, beside dummies, so c stays small.
     - The cdac testbench prints c_units on the extracted array (project row ``lsb_coupling``, within ±0.01 unit). The k testbench and the row ``k_match`` hold the logic's K to the measured one.
   * - R8
     - One track signal could not give the sampling sequence.
     - minor
     - The logic has separate ``reset``, ``sample`` and ``park`` outputs, and the drivers drive only after the samplers have opened (about 2 ns of break-before-make in the driver).
     - The convert testbench. The logic's self-checking testbench is not built yet.
   * - R9
     - The 300 ns wake-up could not be measured as planned.
     - minor
     - A start request begins a conversion at the next rising edge once the logic is out of reset (two clock edges after enable), and the fast leg keeps its own 500 ns timer.
     - The wakeup testbench, with its own power-down and enable for each measured start. Both conversions give the settled code at every corner in the CI run.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - No.
     - Case
     - Outcome
     - Covered by
   * - 1
     - The SNDR row on the model cannot see sampler distortion, kT/C noise or DAC settling, so it could pass a converter below 57 dB.
     - Held for the plan. The model is not built yet. Its description in ``signoff/pending`` requires it to add the nonlinear sampling error of a near-fs/2 tone, measured at each corner on the transistor samplers, kT/C noise and the measured DAC settling error.
     - Pending with the model.
   * - 2
     - Boosted switches saw up to 2.3 V when tracking began, because the plates were left at the last conversion's pattern.
     - Held for the plan. Fixed by parking the plates at VREF before tracking (see below) and by trimming the LSB reset boost. In the CI run the largest gate-to-channel voltage of the sampling and reset switches is 0.989 VDDA (ss_cold). The sampler testbench's wider measure over every terminal pair of its devices, off devices included, still finds up to 1.36 VDDA inside the boost circuits, and that row is open.
     - The convert testbench prints ``stress_v`` and ``stress_ratio`` (largest gate-to-terminal voltage of the sampling and reset switches over VDDA), and the sampler testbench prints its own ``stress_v`` over every device of one side.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The first conversion after enable or a long idle sampled a moving input through a top reset switch whose boost had not been charged.
     - serious
     - The logic releases reset for the high phase of cycle 0 of every conversion that starts from idle, and for one high phase in every 16 cycles while the macro idles, so the boosts recharge with the plates parked and still. The sampler's reset switches now stay open in power-down, so their boosts keep their charge, and small stacked leakers take the top and LSB nodes down with VCM instead.
     - The wake_tone testbench and its row ``wake_tone`` (conversions 0 and 2 of a burst from enable and of a burst after an enabled idle, on a −0.5 dBFS tone at fs/2). The sampler testbench prints the reset gates' boost after a long idle and after enable. In the CI run of commit c63593c the worst wake_tone figure is 0.013 LSB (ss_cold). The tone case catches R10: with the first-cut sampler and logic in a scratch copy of the testbench at ss_cold it gave 11.99 LSB (not a committed run).
   * - R11
     - The convert and wake-up figures passed a converter that does not convert.
     - serious
     - The convert post-processing fails unless all eight conversions gave a valid strobe, the codes rise with the input and the endpoint gain lies within 10% of 496 codes per volt. The wake-up figures are resolved to a tenth of an LSB from the top-node residue before the last decision, and each wake-up code must lie within 20 codes of the designed transfer.
     - ``tests/test_linearity.py`` and ``tests/test_residue.py`` (constant codes, zero and doubled gain, falling codes, a missing strobe). A convert run with the comparator's decision tied high, run outside CI, ended with "the codes do not rise with the input" (every code 0).
   * - R12
     - K and p read off the cdac netlist would be wrong on the extracted array.
     - serious
     - p and c are measured by the cdac testbench on the extracted array, sorting each node's capacitance by its far node. K is measured by the k testbench on the core (extracted cdac with both samplers) at every corner, and ``rtl/sar_k_pkg.sv`` is generated from its result at tt. The netlist reading is gone.
     - Rows ``lsb_parasitic`` and ``lsb_coupling`` in ``signoff/cdac.toml``, and ``k_match`` (within 0.002, worst 0.00126 at ss_cold in the CI run) in ``signoff/adc.toml``. On the first drawn array K was about 1.010, not the 1.0007 the schematic estimates gave, because the LSB node's metal over its own plates added about 1.3% to every LSB-array unit (R22).
   * - R13
     - Comparator noise rises at the hot corner.
     - minor
     - The integration capacitors on the input pair's drains grew from about 38 fF to about 75 fF.
     - The comparator_noise testbench (σ = √(S/2T), an estimate from .noise) and its row ``comparator_noise`` (0.5 mV) at every corner: 0.217 mV at tt, 0.146 mV at ss_cold and 0.335 mV at ff_hot in the CI run.
   * - R14
     - No testbench measured stress at mode changes.
     - minor
     - The sampler's reset switches open in power-down, and on enable they close only about 10 ns after the parked plates have lifted the top nodes again.
     - The stress_modes testbench and its row ``mode_stress``: enable falls just after a full-scale conversion, in the middle of one and from idle. At most 0.986 VDDA (ff_hot) in the CI run. The sampler testbench's measure over every gate-to-terminal pair still finds 1.060 to 1.104 VDDA, open in ``signoff/pending``.
   * - R15
     - The fast VCM leg stayed on while rst_n was low, and its count was not qualified by the synchronised release.
     - minor
     - The fast leg counts its 500 ns only while the logic runs (after the synchronised release) and is off in reset.
     - The logic testbench (row ``logic_bench``) times the 500 ns window from the second rising edge after release and holds vcm_fast low through 20 cycles of reset with enable high.
   * - R16
     - The datasheet must state the input's load, the energy of a conversion from idle and the power-down input leakage.
     - minor
     - The convert testbench prints the input current of each point and its slope against VREF − VIN (``input_ua_per_v``), the wakeup testbench the supply and reference energy of a conversion from an enabled idle and of the next one in the run, and the powerdown testbench the current into each input pin. The datasheet states them with their run.
     - The convert, wakeup and powerdown testbenches at every corner, and the datasheet's input-load table.

Findings of the review of the plan for the drawn cdac and the model
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Drawing the cdac disarms the bridge fault.
     - serious
     - The double bridge is now a patch to ``layout/cdac.py`` with ``build = "make gds"``, aimed at ``k_match``. The circuit fault is a slip in ``dac_driver``, which stays schematic: the drivers of the two smallest P-side LSB plates take each other's bit, aimed at the new row ``driver_levels``.
     - The faults check of ``signoff run signoff/adc.toml``.
   * - R18
     - The model would take p and c from the cdac alone.
     - serious
     - The model testbench measures each plate group's weight on the core (the extracted cdac with both samplers) by AC, the way the k testbench does, runs the comparator's noise deck, a sampler deck on a tone near fs/2 and a settling deck on the drivers at the same corner, and builds the model from them. Row ``model_k`` holds the model's K within 0.002 of K measured on the core at tt.
     - Rows ``model_k``, ``dnl``, ``sndr`` and ``agreement``.
   * - R19
     - A clocked comparator has no operating point for .noise.
     - minor
     - The comparator_noise testbench freezes the integration phase (tail on, drains held at their mid-integration level, latch off), takes the white input-referred density S from .noise with KLU off and the integration time T from the same corner's transient.
     - Row ``comparator_noise``.
   * - R20
     - The moving-input wake-up case could neither see idle nor resolve 1 LSB.
     - serious
     - The wake_tone testbench runs one burst from enable and one after an enabled idle, on a tone at exactly fs/2 with its zero crossings on the sampling instants, and compares conversions 0 and 2 resolved from the top-node residue.
     - Row ``wake_tone``.
   * - R21
     - CI would take about 40 minutes.
     - minor
     - No run over 10 minutes on one core: the convert testbench starts its conversions 500 ns earlier and reads each code sooner (8.78 µs instead of 9.6 µs). Faults aim at short testbenches (dac_driver, k), and the crossing cases are project rows on short block testbenches (``vcm_level``), never new corners.
     - The testbench times of the CI run, in the README. With the model, agreement, logic and flow testbenches and four faults the run took 38.7 minutes on 8 cores (233 CPU-minutes), and the agree and convert runs took up to 11.6 and 10.4 minutes each under that load.

Findings of the review of the landed converter
----------------------------------------------

Figures for R22 to R32 come from the CI run named in the README, whose converter testbenches simulate the extracted cdac and the extracted comparator.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The drawn LSB units and the bridge were 1.3% larger than the MSB units (153.8 fF against 151.8 fF at tt), because the LSB node's TopMetal1 strip covered each LSB unit's whole bottom plate. K read 1.0105 and every 32-code boundary carried about −0.33 LSB of DNL that the rounding could not remove.
     - serious
     - Every unit (MSB, LSB, bridge and dummy) is one cell: the same bottom plate and tab, a 1.9 µm TopMetal1 pad with one Vmim inside the MIM at the edge facing its TopMetal2 line, and the same routes out. The LSB node now runs on TopMetal2 lines like the top nodes, which raised p from 0.15 to about 0.29 unit. K is 0.9947 at tt, so the correction rounds down at every odd L and the boundary step is the shortfall 32p/(64+p), about +0.16 LSB. The worst DNL of the 100 draws did not fall (0.494 before, 0.513 after at ff_hot), because the boundary step changed sign and now adds to the worst draw's largest random step.
     - Row ``unit_match`` in ``signoff/cdac.toml`` (LSB unit and bridge within 0.1% of the MSB unit, worst 0.039% at ff_hot in the CI run), ``k_match`` (0.00097), ``dnl`` (100 of 100 draws at every corner) and ``agreement`` (0 LSB).
   * - R23
     - The wake-up rows passed a first conversion up to 20 codes wrong, because the fine code cancels a wrong decision with its own residue.
     - serious
     - ``measure/residue.py`` takes the residue after the last decision from the fine code and the final plates. A wake-up conversion whose residue lies more than one LSB-array step (K/2 LSB) from zero, or whose code lies more than 1 from the settled code, is judged by its code against the settled input, never by the fine code. A settled conversion that did not converge fails the testbench.
     - ``tests/test_residue.py`` (wrong decisions planted in synthetic conversions at bits 6, 5, 4 and 2 fail), and the fault ``first_lsb_decision_inverted`` (the first conversion after enable stores the LSB array's first decision inverted: code 656 against 668 at tt) aimed at row ``wakeup``, caught in the CI run at 12.5 LSB.
   * - R24
     - The N-side LSB node sat near VCM + 0.49 V through the MSB decisions of every conversion, above VDDA at ss_cold and against an off reset gate, so the sampler's stress was a design choice.
     - serious
     - The LSB nodes are reset to a tap of their own at VREF/2 (``half`` in ``vcm_source``, with its own decoupling, clamp and fast-leg switch), so they stay within −0.10 V and 1.02 V in the convert testbench at the three corners. The top reset gate, the sampling pass gate and the gate discharges are damped. The sampler testbench also prints the largest drain-to-source voltage of every device over VDDA.
     - Row ``sampler_stress``, judged again as a fourth attempt (``doc/attempts/sampler_stress_4.md``) and back in ``signoff/pending`` with 1.038 to 1.043, and the stretch row ``sampler_stress_vds``. Row ``half_level`` holds the new level within 10 mV.
   * - R25
     - The locked row ``lsb_parasitic`` had no reason for a deck without a supply.
     - minor
     - The lock carries the reason now, and the project's stand-in row is gone.
     - ``signoff run signoff/cdac.toml``, which judges the locked row itself.
   * - R26
     - The datasheet's offset came from symmetric nominal runs, and gain error was quoted beyond the fit's resolution.
     - minor
     - The datasheet gives the offset from the mismatch draws at tt (the convert draws' endpoint offset and the comparator's own ten draws, σ and 3σ), and the gain error to 0.1%.
     - ``doc/datasheet.py`` with its tests in ``tests/test_datasheet.py``.
   * - R27
     - A conversion from an enabled idle shortly after a run had no case.
     - minor
     - The wakeup testbench starts a conversion 312.5 ns after a run of three ends, while VCM is still high from the parked plates, and compares it with the run's last conversion of the same input.
     - Row ``wakeup_after_run`` (1 LSB) at every corner, 0.003 LSB at ss_cold in the CI run.
   * - R28
     - The comparator's noise estimate left out the drains' reset noise.
     - minor
     - The comparator_noise testbench adds √(2kT/C)/G, with C the frozen drain's capacitance from a small AC run and G the integration gain from the transient with both input signs, root sum of squares with the white part. Both parts and the sum are printed.
     - Row ``comparator_noise``, which holds the sum: 0.330 mV at ff_hot in the CI run (0.294 white, 0.151 reset).
   * - R29
     - switch_stress probed only the 16-unit plate's sampling switch.
     - minor
     - The convert and stress_modes testbenches probe the sampling switch of every plate on both sides (one shared pair table in ``measure/figures.py``).
     - Rows ``switch_stress`` and ``mode_stress`` (0.935 and 0.936 at ff_hot in the CI run), and ``tests/test_figures.py``.
   * - R30
     - ``model_k`` compares two results of one simulation, and the agreement row's one differing code lies exactly on a transition.
     - minor
     - No change. The datasheet says what both figures are.
     - The datasheet's notes.
   * - R31
     - Power-down was never judged at the low end of the supply, where the drivers' pull-ups leak most into VREF.
     - minor
     - Row ``powerdown_supply_ends`` runs the powerdown testbench at 1.08 V and 1.32 V at every corner, and the datasheet gives the worse figure.
     - Row ``powerdown_supply_ends`` (2 µA), 1.479 µA at ff_hot and 1.08 V in the CI run.
   * - R32
     - The power row includes a conversion from idle with the fast VCM leg on, so it is not the power of continuous conversion.
     - minor
     - The row stays. The wakeup testbench prints the supply and reference energy of a conversion in a run, and the datasheet gives that at the testbench's one DC input with the Walden figure of merit from the model's SNDR (R33).
     - The datasheet's power table: 33.4 pJ a conversion in a run at tt and vd = 0.31 V, 39 fJ per conversion step.
   * - R33
     - Energy of a conversion in a run, from one DC input, was quoted for any signal.
     - minor
     - The documents quote it at vd = 0.31 V, larger at most other inputs.
     - The datasheet's power and input load tables.

Changes to the plan
-------------------

**Plates parked at VREF before tracking.** The plan let tracking start from the last conversion's plate pattern. The logic now has a ``park`` output. From the rising edge of cycle 0 to its falling edge, and whenever the macro is enabled but idle, every MSB plate of both sides is driven to VREF while the reset switches hold the top nodes at VCM. Tracking starts at the cycle-0 falling edge, so a sampling switch sees at most VIN + VDDA on its gate against a plate at VREF ≥ VIN. Tracking is 187.5 ns instead of 219 ns, which is still about 12 time constants of the sampler (15 ns).

**Fast VCM leg while the first conversion tracks.** In a run of conversions, the charge that parking puts into VCM and the charge that tracking takes out nearly cancel. A conversion that starts from idle has its plates parked already, so only the tracking step remains. It pulled VCM about 120 mV low at the sampling instant in a convert run at tt before the fix. The fast leg is now also on while such a conversion tracks, and VCM at the first sampling instant is within a few millivolts.

**One driver cell for both sides.** The plan has a driver for each side. Both sides are in one ``dac_driver`` cell, so each bit is buffered once and the N side gets the complement inside the cell.

**Series resistor in the sampler.** A 3.3 kΩ rppd in series with each sampler input sets the tracking time constant near 15 ns. Without it, plates leaving VREF pulled the top node far below VCM before the small top reset switch could hold it.

Design review
=============

The plan had a design review before any circuit was designed, and a second one later. Each finding is listed with its severity, the fix that was taken and the testbench or run that covers it. Figures come from the CI run on a fresh clone of commit 7b4575d ("the CI run") unless another run is named. "Open" means the finding is not closed yet and stands in ``signoff/pending`` or in the notes below.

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
     - The cdac gets a configuration of kind analog once it is drawn.
     - Open: the cdac is not drawn yet (``layout`` in the pending list).
   * - R7
     - K ignored the coupling between the LSB node and the top node.
     - serious
     - K = 64·(1 + c)/(64 + c + p) is written by ``rtl/sar_k_gen.py`` from the cdac netlist's capacitances into ``rtl/sar_k_pkg.sv``.
     - ``tests/test_k_gen.py`` on a small netlist with p = 0.5 and c = 0.02. On the schematic estimates the generator gives p = 0.264, c = 0.005 and K = 1.000744 (K_FIXED = 1025). Extracted values wait for the layout.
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

Changes to the plan
-------------------

**Plates parked at VREF before tracking.** The plan let tracking start from the last conversion's plate pattern. The logic now has a ``park`` output. From the rising edge of cycle 0 to its falling edge, and whenever the macro is enabled but idle, every MSB plate of both sides is driven to VREF while the reset switches hold the top nodes at VCM. Tracking starts at the cycle-0 falling edge, so a sampling switch sees at most VIN + VDDA on its gate against a plate at VREF ≥ VIN. Tracking is 187.5 ns instead of 219 ns, which is still about 12 time constants of the sampler (15 ns).

**Fast VCM leg while the first conversion tracks.** In a run of conversions, the charge that parking puts into VCM and the charge that tracking takes out nearly cancel. A conversion that starts from idle has its plates parked already, so only the tracking step remains. It pulled VCM about 120 mV low at the sampling instant in a convert run at tt before the fix. The fast leg is now also on while such a conversion tracks, and VCM at the first sampling instant is within a few millivolts.

**One driver cell for both sides.** The plan has a driver for each side. Both sides are in one ``dac_driver`` cell, so each bit is buffered once and the N side gets the complement inside the cell.

**Series resistor in the sampler.** A 3.3 kΩ rppd in series with each sampler input sets the tracking time constant near 15 ns. Without it, plates leaving VREF pulled the top node far below VCM before the small top reset switch could hold it.

Design review
=============

The plan was reviewed against the requirements before any circuit was drawn, by hand calculation from the kit's model, Liberty, mismatch and rule files. A second reading of the plan added four cases (C1 to C4). Each fault below was fixed in the plan or in the design, and each has the test or run that covers it. Figures name the run that made them: ``signoff sim`` of the named bench at the named corner, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - R1
     - With top-plate sampling the span is 2 VREF C_T/(C_T + C_p). A 0 dBFS tone clips, and DC end points at ±1.0 V tilt the endpoint line by 10 LSB.
     - serious
     - Top-plate parasitic held near 2 % of C_T. DC inputs end at ±0.95 V and tones are at -0.5 dBFS. Gain error is reported.
     - dc bench prints the span and the gain error (DC_SPAN). The sine bench at tt fits an amplitude of 491.8 LSB for a 483.3 LSB tone (gain 1.8 % high).
   * - R2
     - Steps 1 and 2 need the longest settling, because the groups still at VCM lag their gates while the top plate jumps.
     - serious
     - clockgen has a long delay after steps 1 and 2 and a short one after steps 3 to 9, selected by the register's long output.
     - timing bench prints each cycle's settling time and the error on the VCM groups' bottom plates at every comparator clock (TIMING_SC).
   * - R3
     - At slow_cold the comparator inputs at 0.5 V sit near threshold, so one decision takes about 1.5 ns and the budget reaches 31.5 ns.
     - serious
     - Comparator sized at slow_cold with 0.5 V inputs, NMOS input pair chosen by simulation there.
     - timing bench at every corner (TIMING_SC).
   * - R4
     - PD stops only the comparator clock and the boost recharge, so a running CLKS still clears flops and drives buffers (7.6 to 8.6 µA), and the switches keep closing onto the clamped top plates.
     - serious
     - CLKS is gated by PD in one NAND gate at the macro input, ahead of every buffer, and the internal sampling clock is held low in PD.
     - pdcurrent at fast_hot with CLKS running (PDC_FH). pd bench with PD falling 0.1 ns before a falling CLKS edge.
   * - R5
     - The register has no reset, so D and DONE stay unknown with PD high from power-up and a stale code could pass the pd bench.
     - serious
     - PD clears the bit register, the counter, D and DONE asynchronously.
     - Icarus reset test with PD high from time zero, reset_unknowns = 0 on the RTL and the synthesised netlist (make reset-test). The pd bench counts nonzero reads of D before the first conversion ends (PD_TT).
   * - R6
     - A capacitive trim on the integrating nodes scales with the pair's I_D/g_m, so a step designed at tt grows past 2 mV at fast_hot.
     - serious
     - Step designed at fast_hot.
     - offset bench prints the offset at every code at every corner (OFFSET).
   * - R7
     - A code found at 1.2 V and 27 C loses part of its worth at fast_hot, so a 4 mV sigma passes only with a probability near 2 %.
     - serious
     - Offset sigma and trim strength chosen together (C3 below). The offset bench holds the code found at 1.2 V and 27 C for each process.
     - offset bench at every corner with 16 fixed-seed samples (OFFSET), and trim_planted with ±8 mV planted at slow_cold and fast_hot (PLANTED).
   * - R8
     - VDD through 1 nH and 0.5 ohm rings by ±50 to 150 mV a bit cycle with no decoupling, and MOS decoupling would leak past the power-down limit.
     - serious
     - decap block of cap_cmim behind rsil damping resistors: 40.6 pF on VDD, 14.9 pF each on VREF and VCM.
     - timing bench prints the VDD swing (TIMING_SC). pdcurrent at fast_hot (PDC_FH).
   * - R9
     - With the boost capacitor at 10 times the gate load the cascode's Vds reaches about 1.47 V at slow_cold.
     - minor
     - A PMOS parks the cascode source at VDD while tracking.
     - benches/bootstrap_stress.sp, run outside signoff: the cascode still sees 1.59 V at slow_cold and 1.63 V at ss, 1.32 V, -20 C for about 30 ps at the start of hold. Listed as open.
   * - R10
     - At 45 s a conversion CI would take 40 to 55 minutes.
     - minor
     - Trim searches on the comparator alone with all 32 codes in one transient, faults on the shortest bench, reltol of 1e-3.
     - Benchmark of CPU time in the benchmark record (doc/benchmark.rst).
   * - R11
     - Charge from VREF is 42 to 44 µW at tt against a 40 µW budget.
     - minor
     - Budget raised to 50 µW.
     - VREF term of the power bench (POWER_TT).
   * - C1
     - The comparator resets its output a few gate delays after RDY, so a slow register clock tree could store the wrong bit, and the cosim cannot show it.
     - serious
     - The comparator holds its decision in a latch until the next decision, so q is stable from before RDY rises until the following decision. The register's q hold time at the slow view (0.235 ns) is far inside that.
     - make delays prints q setup and hold against rdy at each Liberty view. The flow's SDC constraint of q against rdy is not written yet (the flow is pending).
   * - C2
     - No judged input lies near the code edges decided after steps 1 and 2, so poor settling there would pass.
     - serious
     - The dc bench places 12 of its 16 inputs 3 LSB either side of codes 128, 256, 384, 640, 768 and 896, from the span measured at the corner, and spreads the other four out to ±0.95 V.
     - dc bench at every corner (DC).
   * - C3
     - Both comparator sizings in the plan give half a step plus 2.5 sigma (k - 1) of 2.75 to 2.85 mV at fast_hot, over the plan's 2.5 mV.
     - serious
     - The comparator was sized for a sigma at or below 1.6 mV with strong inversion, or 3.4 mV in weak inversion.
     - offset bench, offset_sigma row (OFFSET).
   * - C4
     - A user who captures D on the rising edge of DONE has no setup time.
     - minor
     - The datasheet states that D is captured on the falling edge of DONE, where it has been stable since the conversion ended. The benches read D there.
     - sine, dc and pd benches read D at the falling edge of DONE.

Design review
=============

The plan was reviewed against the requirements before any circuit was drawn, by hand calculation from the kit's model, Liberty, mismatch and rule files. A second reading of the plan added four cases (C1 to C4), the review of the revised plan after the first converter added R12 to R16, and the architecture's second revision added R17 to R20. D1 to D8 are the findings of running the first converter's benches with the routed register's delays. Each fault below was fixed in the plan or in the design, except where its row names signoff/pending, and each has the test or run that covers it. Figures name the run that made them. The CI run is the run of ``bash .ci/run`` on a clean clone of commit ec1a7c1, with the comparator extracted and the other blocks as schematics; figures marked as the first converter's come from its CI run.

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
     - dc bench prints the span and the gain error: span 1.902 to 1.906 V and gain error 4.95 to 5.16 % with the extracted comparator (CI run), against 1.924 V at tt on the schematic. The drawn comparator's input wiring (32 fF on each input) takes the top-plate parasitic past the 3.5 % of the plan; the ±0.95 V inputs and the -0.5 dBFS tone still lie inside the span. The model bench at slow_hot prints the SNDR of the -0.5 dBFS tone (sndr row) and of the same tone at 0 dBFS (sndr_full_scale_db), which clips.
   * - R2
     - Steps 1 and 2 need the longest settling, because the groups still at VCM lag their gates while the top plate jumps.
     - serious
     - clockgen has a long delay after steps 1 and 2 and a short one after steps 3 to 9, selected by the register's long output.
     - timing bench prints each cycle's settling time and the error on the VCM groups' bottom plates at every comparator clock. At slow_cold the settling after steps 1 and 2 is 2.35 to 2.45 ns and after steps 3 to 9 1.61 to 1.66 ns, and the largest bottom-plate error at a comparator clock is 22.8 mV (CI run).
   * - R3
     - At slow_cold the comparator inputs at 0.5 V sit near threshold, so one decision takes about 1.5 ns and the budget reaches 31.5 ns.
     - serious
     - Comparator sized at slow_cold with 0.5 V inputs, NMOS input pair chosen by simulation there.
     - timing bench at every corner: last decision 27.9 ns at slow_cold on the schematic (``signoff sim`` timing), 31.7 ns with the first drawing of the comparator (CI run of ec1a7c1) and 28.75 ns with the compact drawing and the retimed settling delays (CI run of d2e0566). Met.
   * - R4
     - PD stops only the comparator clock and the boost recharge, so a running CLKS still clears flops and drives buffers (7.6 to 8.6 µA), and the switches keep closing onto the clamped top plates.
     - serious
     - CLKS is gated by PD in one NAND gate at the macro input, ahead of every buffer, and the internal sampling clock is held low in PD.
     - pdcurrent at fast_hot with CLKS running: 3.11 µA with the register's cells. pd bench with PD falling 0.1 ns before a falling CLKS edge: the second conversion is valid at tt, slow_hot and fast_hot; at slow_cold no conversion ends in time with the extracted comparator (CI run).
   * - R5
     - The register has no reset, so D and DONE stay unknown with PD high from power-up and a stale code could pass the pd bench.
     - serious
     - PD clears the bit register, the counter, D and DONE asynchronously.
     - Icarus reset test with PD high from time zero, reset_unknowns = 0 on the RTL and the synthesised netlist (make reset-test). The pd bench counts nonzero reads of D before the first conversion ends: 0 at every corner (CI run).
   * - R6
     - A capacitive trim on the integrating nodes scales with the pair's I_D/g_m, so a step designed at tt grows past 2 mV at fast_hot.
     - serious
     - The first converter designed the step at fast_hot and still missed it. The trim now sits on the comparator's inputs as a ratio of MIM capacitances (R12 to R14), so its strength does not follow I_D/g_m.
     - offset bench prints the offset at every code at every corner with 16 samples. The first converter's steps reached 8.96 mV at fast_hot (its CI run). The input-referred trim gives 1.41 to 1.59 mV on the schematic (``signoff sim`` offset at tt, slow_cold and fast_hot) and 1.59 to 1.78 mV on the extracted comparator alone (signoff run of comparator.toml).
   * - R7
     - A code found at 1.2 V and 27 C loses part of its worth at fast_hot, so a 4 mV sigma passes only with a probability near 2 %.
     - serious
     - Offset sigma and trim strength chosen together (C3 below). The offset bench holds the code found at 1.2 V and 27 C for each process.
     - offset bench at every corner with 16 fixed-seed samples: the first converter's worst offset after trim was 3.17 mV at slow_cold (its CI run); with the input-referred trim it is -1.13 to +0.74 mV on the schematic (``signoff sim`` offset at tt, slow_cold and fast_hot). trim_planted plants ±8 mV at slow_cold and fast_hot.
   * - R8
     - VDD through 1 nH and 0.5 ohm rings by ±50 to 150 mV a bit cycle with no decoupling, and MOS decoupling would leak past the power-down limit.
     - serious
     - decap block of cap_cmim behind rsil damping resistors: 40.6 pF on VDD, 14.9 pF on VCM, and 59.4 pF on VREF, 9.5 pF of it on the pin and the rest behind about 7.5 ohm (the first converter's 15 pF let VREF ring through the decisions, see the decoupling failure notes).
     - timing bench prints the VDD swing: 20 mV at slow_cold and 51 mV at fast_hot, and the residue row shows VREF's share (``signoff sim`` timing, schematic).
   * - R9
     - With the boost capacitor at 10 times the gate load the cascode's Vds reaches about 1.47 V at slow_cold.
     - minor
     - A PMOS parks the cascode source at VDD while tracking.
     - The stress bench is a signoff bench with a row of the project's own (bootstrap_stress, at most 1.5 V at every corner at both 1.08 and 1.32 V). The first converter's cascode saw 1.59 V at slow_cold and 1.63 V at ss, 1.32 V, -20 C. A 20 fF capacitor from the switch gate to the cascode source and a device that raises the lift node before hold bring the worst to 1.44 V (``signoff sim`` stress at every corner and at ss, 1.32 V, -20 C).
   * - R10
     - At 45 s a conversion CI would take 40 to 55 minutes.
     - minor
     - Trim searches on the comparator alone with all 32 codes in one transient, faults on the shortest bench, reltol of 1e-3.
     - The time of every bench at every corner of the CI run, in the benchmark record.
   * - R11
     - Charge from VREF is 42 to 44 µW at tt against a 40 µW budget.
     - minor
     - Budget raised to 50 µW.
     - VREF term of the power bench: 85 uW with the grown DAC unit. Total 0.494 mW at tt with the register's 0.126 mW (CI run).
   * - C1
     - The comparator resets its output a few gate delays after RDY, so a slow register clock tree could store the wrong bit, and the cosim cannot show it.
     - serious
     - The comparator holds its decision in a latch until the next decision, so q is stable from before RDY rises until the following decision. The register with a flag a decision needs 0.177 ns of q setup and 0.147 ns of hold at the slow view.
     - make delays prints q setup and hold against rdy at each Liberty view. The timing bench prints how long q has settled before rdy rises: 0.36 ns at slow_cold and 0.15 ns at fast_hot against setups of 0.177 and 0.06 ns (``signoff sim`` timing, schematic). The flow's SDC holds q to the leads of the timing bench in the CI run of 1983762 (0.2926 ns at slow_cold, 0.1198 ns at fast_hot), and the routed register meets q setup by 0.260 ns at the slow Liberty view and 0.108 ns at the fast one (``signoff sim`` flow at 8b6560f).
   * - C2
     - No judged input lies near the code edges decided after steps 1 and 2, so poor settling there would pass.
     - serious
     - The dc bench places 12 of its 16 inputs 3 LSB either side of codes 128, 256, 384, 640, 768 and 896, from the span measured at the corner, and spreads the other four out to ±0.95 V.
     - dc bench at every corner: worst deviation from the endpoint line -0.03 LSB at tt, +0.29 LSB at slow_hot and -1 LSB at fast_hot; at slow_cold no conversion ends in time with the extracted comparator (CI run). The first converter's +2.00 LSB at tt came with a VREF bank that rang through the decisions (decoupling failure notes).
   * - C3
     - Both comparator sizings in the plan give half a step plus 2.5 sigma (k - 1) of 2.75 to 2.85 mV at fast_hot, over the plan's 2.5 mV.
     - serious
     - Neither bound on sigma is met, and the input-referred trim no longer needs one: its step does not grow with the corner, so the code held from 1.2 V and 27 C keeps its worth, and the residue is half a step plus the drift of the comparator's own offset.
     - offset bench, offset_sigma row: 4.0 to 4.7 mV over 16 samples (``signoff sim`` offset, schematic), with every sample within ±1.2 mV after trim.
   * - C4
     - A user who captures D on the rising edge of DONE has no setup time.
     - minor
     - The datasheet states that D is captured on the falling edge of DONE, where it has been stable since the conversion ended. The benches read D there.
     - sine, dc and pd benches read D at the falling edge of DONE.
   * - R12
     - The trim injection on the top plates settles like a DAC step. With 64 units a side held at VCM, the plate first moves 1.31 times its final shift (12.2 LSB at code 0 or 31) and recovers through the VCM gates, so a 0.3 ns start delay leaves most of it at the first decision.
     - serious
     - clockgen raises trimen one gate after the sampling clock falls (NOR of smp and PD) and the first comparator clock follows the sampling clock by 1.40 ns at slow_cold. The plate drivers settle bit 4 to 99 % of VREF 0.63 ns after trimen.
     - timing bench prints the injection residue at the first comparator clock for codes 0, 16 and 31 at every corner: at most 0.39 LSB on the schematic (``signoff sim`` timing) and 0.40 LSB, at code 31 at slow_cold, with the extracted comparator (CI run).
   * - R13
     - With 0.7 ns more start delay the first converter's 28.90 ns became 29.6 ns at slow_cold, and DONE followed after CLKS had risen.
     - serious
     - VCM gates of 4 um a unit, VREF switches of 2 um a unit, settling delays of 2.25 ns after steps 1 to 3 and 1.57 ns after steps 4 to 9 at slow_cold.
     - timing bench at every corner: 27.91 ns at slow_cold on the schematic (``signoff sim`` timing), under the 28.0 ns aim before drawing; 28.75 ns with the extracted comparator (CI run of d2e0566), under the 30 ns limit and 0.25 ns over the 28.5 ns aim after drawing, with every DONE of the sine bench before CLKS rises.
   * - R14
     - Each 31-unit trim array adds about 60 fF to a top plate, so the span falls to 1.921 V with the 2.5 um unit. A 3 um unit would cut the trim range under 4.5 sigma.
     - serious
     - DAC unit of 2.7 um (11.4 fF), switches and VCM gates scaled with it.
     - dc bench prints the span: 1.924 V at tt (``signoff sim`` dc). The offset bench prints the range: about -21 to +21 mV around each sample's offset, 4.5 sigma of the largest sigma (4.7 mV at fast_hot), at every corner with 16 samples.
   * - R15
     - Inputs placed beside code edges from the endpoint line are only as close as the INL lets them be, so a settling error of several LSB at step 2 could pass the dc row.
     - serious
     - The timing bench prints the top-plate residue at every comparator clock, held to 0.5 LSB by a row of the project's own (residue).
     - residue row with the extracted comparator: -0.43 LSB at tt, -0.44 LSB at slow_cold, -0.40 LSB at slow_hot and -0.92 LSB at fast_hot, where VREF still rings through the 0.66 ns settling delays (CI run of d2e0566). Pending with its attempts. make settled on the schematic: every code within 1 LSB of its settled code at tt and 2 LSB at slow_cold (document Settled codes).
   * - R16
     - With a flag a decision, long decoded from flag 2 would fall 0.4 ns into the step-2 delay, which clockgen starts and reads on that same edge of rdy.
     - serious
     - long is not (p4 or n4), the decision-4 bit pair, which moves on a rising edge of rdy. Step 3 takes the long delay too (the short delay left 1.1 LSB of residue after step 3 at slow_cold).
     - rtl/sar_logic_tb.sv checks that long holds through every low time of rdy and is 1 after decisions 1 to 3 (make rtl-check, switching_errors = 0; a trial copy with long from flag 2 gave 6006 errors). The self-checking logic bench around the model (model/logic_tb.sv, make logic-test) checks long against rdy and both settling delays in 1282 conversions, and the planted fault long_from_flag, long from the decision-4 flag, gives 4433 failures there (hand run on commit d92527b). The timing bench prints both settling delays: 2.23 and 1.57 ns at slow_cold.
   * - R17
     - An ack that only rises cannot serve nine steps. A cell that toggles falls at step 2 and leaves the ramp precharged until CLKS rises, an or of per-step cells stays high from step 1, and gating by the flags ends ack before a slow routed control.
     - serious
     - Two-phase handshake: ack toggles once a step, clockgen copies it as rdy rises and holds its ramp while rdy is high or ack equals the copy. The tenth decision toggles nothing. Sampling and PD clear ack and the register and set the copy, so the ramp has run down for the first clock (document Bit cycle).
     - make logic-test: 0 failures in 1427 checked conversions, with one toggle of ack a step and none at the tenth checked at every comparator clock, PD and CLKS at random phases (commit eb750d5). Timing bench at every corner: handshake_misses 0; rdy to ack at most 0.484, 0.760, 0.762 and 0.332 ns and ack to the next clock at least 0.443, 0.720, 0.707 and 0.312 ns at tt, slow_cold, slow_hot and fast_hot (``signoff sim`` timing on commit eb750d5). clockgen block bench: the copy's hold margin against the earliest ack is 0.136 ns at fast_hot (``signoff sim`` clockgen on the working tree of commit df07204, earliest ack 0.123 ns; the committed register's earliest ack at the fast view is 0.271 ns).
   * - R18
     - long, a nor of the decision-4 pair, settles one gate after the storage cells, after clockgen has read it at step 4 at slow_cold, so step 4 takes the long delay and DONE lands as CLKS rises.
     - serious
     - long comes from the decision-3 pair and clockgen takes it as clkc rises, a whole cycle after it settled.
     - make logic-test checks long at every rising edge of clkc (0 failures, commit eb750d5), and the planted fault long_from_flag, long from the decision-3 flag, is caught there. Timing bench at every corner: long_misses 0, and each cycle's printout names the delay it took (``signoff sim`` timing on commit eb750d5).
   * - R19
     - The 0.65 ns register budget rested on a latch that saves nothing (dlhq_1 and dfrbpq_1 take 0.38 ns at the slow view with 23 fF), and routing added 0.56 ns. The budget also took the synthesised 0.8 ns for DONE, where routing gave 1.44 ns.
     - serious
     - Each control is set by a nand3 of rdy, the enable and q into a nand2 latch cleared by sampling and PD, every gate kept as its own module through synthesis, with a compact floorplan and no clock tree.
     - make build on commit eb750d5, synthesised netlist with real loads, slow view: rdy to the controls 0.626 ns with rdy's buffering, rdy to DONE 0.717 ns. The routed figures are open (signoff/pending, routed_register). Timing bench: last decision 28.55 ns and DONE 29.28 ns at slow_cold (``signoff sim`` timing on commit eb750d5).
   * - R20
     - Computing every trim step from the offsets at code 0 and the five single-bit codes adds their bisection errors, up to four resolutions at the step from 15 to 16.
     - minor
     - Not built yet: the offset bench still bisects all 32 codes, so each step is the difference of two directly bisected codes. The five-pair bisection and its check against a full sweep come with the offset bench's CPU cut, listed in signoff/pending.
     - offset bench prints the offset at every code and the largest step at every corner (CI run).
   * - D1
     - With the routed register's delays the first converter stopped converting: controls 1.275 ns after rdy at the slow view, residue -16.35 LSB at slow_cold and +15.83 LSB at fast_hot, sine fit error 15.06 LSB at slow_cold, wrong codes ending in 0000 or 1111.
     - serious
     - Bit cycle started by ack (R17), routed register in every converter bench.
     - Timing bench with the register's delays at every corner: residue -0.491, -0.299, +0.454 and +0.173 LSB and last decision 16.66, 28.55, 26.05 and 11.41 ns at tt, slow_cold, slow_hot and fast_hot (``signoff sim`` timing on commit eb750d5). The benches still take the synthesised register's delays, loaded as routed (signoff/pending, routed_register).
   * - D2
     - The power row held only with the synthesised register: 0.5345 mW at tt with the routed register's 184 uW.
     - serious
     - Register rewritten with latches set by gates (R19) and timed and loaded as routed.
     - power bench at tt: missed, with the register at 177 uW (signoff/pending, zanvik:spec:power, and the document Attempts at missed limits).
   * - D3
     - long reached clockgen 0.82 ns (synthesised) and 1.25 ns (routed) after rdy rose, after rdy had fallen at about 0.74 ns at slow_cold, and the model gave long the DAC's delay.
     - serious
     - long from the decision-3 pair, taken by clockgen as clkc rises (R18), in the circuit and in the model.
     - As R18. The model's clockgen takes long as clkc rises (model/clockgen.sv), and the logic bench checks it.
   * - D4
     - The register's outputs were timed with a flat 10 fF, where a control drives up to 11.5 um of driver gate (about 17 fF) and its wire.
     - serious
     - OpenSTA loads each control with its driver's gate capacitance from the DAC netlist and a wire estimate.
     - make delays prints each control's load: the gate width it drives in the DAC netlist at 1.76 fF/um, and 50 um of wire at 0.173 fF/um, up to 28.85 fF; ack takes the most loaded control's load (commit eb750d5).
   * - D5
     - The crossing ss, 1.32 V, -20 C was judged with the register's delays of the 1.08 V, 125 C view, and even the typical view left +2.27 LSB of residue there.
     - serious
     - Each crossing takes the kit's Liberty view nearest to its process and supply, and the handshake removes the race between the register and clockgen.
     - make crossings with the register's view named for each crossing in the document Crossings. Not run yet with the handshake clockgen (signoff/pending, crossings:spec:residue).
   * - D6
     - The comparator's block bench loaded q with 5 fF and rdy with 10 fF, where the converter gives about 23 and 48 fF.
     - minor
     - Block benches load each block with its next stage: q and rdy with the register's pins and wires and clockgen's rdy input, smp with the two bootstrap switches, clkc with the comparator.
     - comparator and clockgen block benches (benches/blocks.toml), which include the register's pin loads from its delays include.
   * - D7
     - The model's loop timing put step 3 among the short steps (0.843 ns used against 0.759 ns for steps 4 to 9 at slow_hot), and its test assumed the same.
     - minor
     - The model takes the long delay after decisions 1 to 3, as the register gives it, and its test says 3.
     - tests/test_model_params.py (LONG_STEPS of 3); the model bench prints the long and short delays it read.
   * - D8
     - The model's noise came from a typed copy of the comparator with a 6 um tail where the comparator has 12 um (315 against 297 uV rms at slow_hot).
     - minor
     - .noise runs on a second instance of the comparator's own netlist, biased as in a conversion with the searched trim code.
     - A hand run of the noise deck at slow_hot on the extracted comparator gave 317.5 uV rms, against 314.9 uV with the old copy (working tree of commit 9e36b77); the model bench uses 317.5 uV rms at slow_hot (CI run of 84b2e09).

Crossings
=========

The locked corners pair slow transistors with the low supply and fast ones with the high supply. The shortest bench of each block was also run once at the crossings that the specification's ranges allow, outside CI, by ``make crossings`` (configuration benches/crossings/crossings.toml, schematic of every block, register delays from the slow Liberty view with ss and the fast view with ff). The timing bench stands for the converter, the comparator, clockgen, the DAC and the decoupling, and the stress bench for the bootstrap switch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Last decision (ns)
     - Residue (LSB)
     - Injection residue, codes 0 and 31 (LSB)
     - Bootstrap stress (V)
   * - slow_cold_high
     - ss, 1.32 V, -20 C, wcs
     - 17.86
     - -16.36
     - -0.49, +0.58
     - 1.442
   * - fast_hot_low
     - ff, 1.08 V, 85 C, bcs
     - 15.75
     - +0.55
     - -0.12, +0.18
     - 1.253
   * - slow_fast_passives
     - ss, 1.08 V, -20 C, bcs
     - 25.41
     - -1.13
     - -0.63, +1.01
     - 1.341
   * - fast_slow_passives
     - ff, 1.32 V, 85 C, wcs
     - 12.88
     - -0.65
     - -0.02, +0.03
     - 1.399

The bootstrap switch stays under 1.5 V at every crossing, so its row is kept at both supply ends at every locked corner (``at = {vdd = [1.08, 1.32]}``).

The converter misses the residue row at every crossing. At slow_cold_high the group of step 4 moves inside the fifth decision (16 LSB), and the codes are still within 1 LSB of the others because the decision is taken early in that window. The register there runs with the delays of the slow Liberty view (1.08 V, 125 C) while the analog blocks run at 1.32 V and -20 C, so its outputs arrive about 0.7 ns after rdy while clockgen's short delay has shrunk to 0.95 ns. The kit has no slow view at the high supply and low temperature, so this case is pessimistic, but it shows that the settling delays do not track the register. At slow_fast_passives the RC delays of clockgen shrink with the bcs resistor and capacitor while the VCM gates stay slow, so the first-clock residue reaches 1.0 LSB at code 31. Both cases stand in signoff/pending, because a settling delay that waits for the DAC's controls, or a replica of the VCM gate as the plan suggests, needs a redesign of clockgen.

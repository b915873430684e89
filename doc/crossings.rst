Crossings
=========

The locked corners pair slow transistors with the low supply and fast ones with the high supply. The shortest bench of each block is also run at the crossings that the specification's ranges allow, outside CI, by ``make crossings`` (configuration benches/crossings/crossings.toml, schematic of every block). The register's delays there come from the kit's Liberty view nearest to the crossing's process and supply, named in the table. The timing bench stands for the converter, the comparator, clockgen, the DAC and the decoupling, and the stress bench for the bootstrap switch.

The figures below are from ``signoff sim benches/crossings/crossings.toml timing --corner C`` at each crossing on commit eb750d5, with the handshake clockgen and the register's synthesised delays loaded as routed. The bootstrap stress is from the first converter's run of ``make crossings``, since the bootstrap switch has not changed since.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Register's Liberty view
     - Last decision (ns)
     - Residue (LSB)
     - Injection residue, codes 0 and 31 (LSB)
     - Bootstrap stress (V)
   * - slow_cold_high
     - ss, 1.32 V, -20 C, wcs
     - slow, 1.35 V, 125 C
     - 17.78
     - +0.456
     - +0.001, +0.015
     - 1.442
   * - fast_hot_low
     - ff, 1.08 V, 85 C, bcs
     - fast, 1.32 V, -40 C
     - 14.14
     - +0.536
     - +0.015, -0.002
     - 1.253
   * - slow_fast_passives
     - ss, 1.08 V, -20 C, bcs
     - slow, 1.08 V, 125 C
     - 24.78
     - +0.426
     - +0.341, -0.348
     - 1.341
   * - fast_slow_passives
     - ff, 1.32 V, 85 C, wcs
     - fast, 1.32 V, -40 C
     - 11.91
     - +0.545
     - +0.019, +0.009
     - 1.399
   * - fast_cold_high
     - ff, 1.32 V, -20 C, bcs
     - fast, 1.32 V, -40 C
     - 10.84
     - +0.326
     - +0.029, +0.019
     - not run

The bootstrap switch stays under 1.5 V at every crossing where it was run, so its row is kept at both supply ends at every locked corner (``at = {vdd = [1.08, 1.32]}``).

Since the settling delays wait for ack, the register's delay no longer eats into them, and the residue at ss, 1.32 V, -20 C fell from -16.4 LSB (the first converter, with the slow view at 1.08 V) to +0.46 LSB, and at ss with bcs passives from -1.13 to +0.43 LSB. Two crossings still miss the 0.5 LSB row by less than 0.05 LSB. At fast_hot_low the worst cycle is the short delay after decision 5 of the alternating codes, where VREF still moves during the decision, as at tt (-0.49 LSB there). At fast_slow_passives it is the long delay after decision 2 of the code-0 conversion. At the locked corners the residue of both cycles comes from VREF moving within the decision (document Decoupling failures), and both crossings stand in signoff/pending as crossings:spec:residue.

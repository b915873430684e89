Settled codes
=============

A code is valid within 2 LSB of the settled code for the same input. ``make settled`` converts the same inputs twice at a corner, once with the product and once with a copy of clockgen whose ramp capacitor has six times the area, at an 80 ns period (settling delays of about 7.5 and 3.4 ns at slow_cold against 2.25 and 1.57 ns). The inputs are the dc bench's 16 and 12 more, 1.5 LSB either side of codes 256, 768, 384, 640, 192 and 96, which are decided after steps 1 to 4. Those 12 are placed from the endpoint line of the corner's measured ends, not found by bisection. The bench is benches/blocks.toml's settled bench (zanvik/bench_settled.py), run on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Inputs
     - Largest difference (LSB)
     - Codes that differ
   * - tt
     - 28
     - 1
     - not kept (the slow_cold run emptied the folder)
   * - slow_cold
     - 28
     - 2
     - -0.95 V (7 against 5), and six inputs by 1 LSB, five of them towards mid-scale

Every code lies within the 2 LSB, with no margin at -0.95 V at slow_cold. Most differences have the sign of a slightly smaller span in the product.

Register delays raised by half
------------------------------

``make raised`` converts the timing bench's five inputs (a quarter LSB above the edges of codes 512, 682 and 341 at trim code 16, and mid-scale at trim codes 0 and 31) with a copy of the register whose clock-to-output and clear delays are raised 1.5 times at every Liberty view, and compares each code with the settled code of the same input (benches/blocks.toml's raised bench, zanvik/bench_raised.py). The settled copy of clockgen has its ramp capacitor and its precharge device six times larger, because with the handshake clockgen's higher detector trip point a larger ramp alone was not recharged while rdy was high and ran out at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Last decision (ns)
     - Largest difference from the settled code (LSB)
     - Worst residue (LSB)
   * - tt
     - 18.05
     - 0
     - +0.519
   * - fast_hot
     - 12.45
     - 0
     - +0.350

Every code equals its settled code at both corners (``signoff sim benches/blocks.toml raised`` at tt and fast_hot on commit 4a58367, schematic blocks). The residue at tt is 0.02 LSB over the 0.5 LSB aim, at the fifth decision of the alternating codes, the same cycle that sets the residue with the register's own delays (-0.49 LSB at tt), where VREF still moves during the decision. This stands in signoff/pending as raised_register.

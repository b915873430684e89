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

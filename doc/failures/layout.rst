Comparator layout failures
==========================

Minimum trim unit below the MIM area rule
-----------------------------------------

The schematic's trim unit of 1.14 by 1.14 um has an area of 1.2996 um², under the 1.30 um² of MIM.f, and the first drawing gave 62 MIM.f errors in the kit's deck (``signoff run signoff/comparator.toml --only drc``).
Each unit is now drawn 1.14 um wide and 1.145 um long, one grid step more, which the LVS match accepts as within 1% of the schematic's size.

Trim plates too close for the wide-line rule
--------------------------------------------

The 2.34 um Metal5 bottom plates stood 0.21 um apart over runs of 2.3 um, where M5.e asks for 0.24 um beside a line wider than 0.39 um.
The kit's deck passed them, because its shielded two-layer check of the layer against its own wide part takes the coincident edges for shields, while the project's rule check (``python3 layout/rules.py build/layout/comparator.gds``) counted 98 such spaces.
The plates now stand 0.24 um apart, and the same check counts none.

Offset from unequal routing of the latch nodes
----------------------------------------------

The first drawing placed every Metal4 column near the middle of its net's terminals.
The extracted wiring put 22.3 fF on intp against 19.1 fF on intn, and 23.4 fF on outp against 17.7 fF on outn, so the trim range at tt ran from +29.1 mV at code 0 to -18.6 mV at code 31, an untrimmed offset of about +5 mV (``signoff sim signoff/comparator.toml offset --corner tt``).
The core halves are now mirror images with the latch nodes' tracks in a fixed order, and the columns that cross the middle stand in a gap beside the latch in an order that the mirror maps onto its reverse.
The two sides now differ by less than 0.1 fF on these nodes, and the middle of the trim range lies between -0.8 and -1.8 mV at the four corners of the full run below.

Top plate column beside the bit 0 plate
---------------------------------------

In the first trim array the top plate of the p side left the array beside the column of bit 0, which coupled 1.14 fF to inp against 0.29 fF from platen0 to inn.
Bit 0 then moved the offset by 1.84 to 1.91 mV at tt against a mean step of 1.54 mV (same run as above).
The small bits now sit in the middle of the array, away from the top plates' exit at its right-hand edge, and both bit 0 plates couple 0.31 fF to their input.

Slow decisions from long latch wiring
-------------------------------------

With the crossing columns beside the rows, outp and outn carried about 23 fF of wiring against the 1 fF of the schematic's estimate.
In the trim search deck of zanvik.comparator run on that extracted netlist at slow_cold, the comparator needed up to 2.6 ns from the clock edge to rdy for the smallest inputs and missed some cycles, so the search misread codes, and the largest trim step was 2.03 mV at slow_cold and at slow_hot (``signoff sim signoff/comparator.toml offset --corner slow_cold`` and ``--corner slow_hot``), over the 2 mV limit.
The crossing columns moved into a gap beside the latch, the latch nodes took the outer tracks and the drivers' tracks were kept 2 um away, which brought outp and outn to about 10.6 fF and intp and intn to about 16.6 fF.
The largest trim step of the full run below is 1.97 mV.

Clock column beside a crossing column
-------------------------------------

A clock column next to the crossing column of outn coupled 0.42 fF to outn and 0.06 fF to outp, which moved the offset at codes 15 and 16 to about -4 mV in the same trim search deck at slow_hot.
No other column may now stand within 3 um of the crossing columns, and the middle-code offset of the same search is about -1.3 mV.

Plates not settled at the slow corners
--------------------------------------

This one is open.
The drawn wiring adds 8 to 11 fF to each plate of bits 0 to 2, several times their own MIM units, while the plate drivers and the trimen inverter are sized for the MIM load alone.
With the offset cycle of 0.9 ns from trimen to the clock, the steps of the full run below at slow_cold range from 0.28 mV (code 7 to 8) to 1.69 mV, and at slow_hot from 0.47 to 1.97 mV, against 1.22 to 1.78 mV at tt.
Wider drivers for the small bits would need a schematic change.

Result
------

Figures of ``signoff run -j 2 signoff/comparator.toml``, whose verdict was SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
   * - DRC, kit deck
     - no violation
   * - LVS
     - 151 devices and 14 ports match
   * - Area
     - 3926.9 um²
   * - Wiring
     - 395.8 fF
   * - trim_step at tt, slow_cold, slow_hot, fast_hot
     - 1.78, 1.69, 1.97, 1.78 mV
   * - Trim range at tt
     - -24.6 to +22.1 mV
   * - LU.b and wide-line spaces, project check
     - 0 and 0
   * - Planted fault tie_without_implant
     - caught, 63 N+ areas out of reach of a tie

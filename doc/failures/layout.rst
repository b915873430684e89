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
The drawn wiring adds 7 to 10 fF to each plate of bits 0 to 2, several times their own MIM units, while the plate drivers and the trimen inverter are sized for the MIM load alone.
With the offset cycle of 0.9 ns from trimen to the clock, the steps of the full run below at slow_cold range from 1.03 to 1.78 mV, and at slow_hot from 0.84 to 1.78 mV, against 1.41 to 1.59 mV at tt.
Before the compact core below, with 41.7 fF on trimenb, they ranged from 0.28 to 1.69 mV at slow_cold and from 0.47 to 1.97 mV at slow_hot.
Wider drivers for the small bits would need a schematic change.

Slow last decision from spread-out wiring
-----------------------------------------

With the core drawn as above, the extracted comparator carried 12 to 27 fF of wiring on every node of the decision path, and the last decision of the timing bench came at 31.7 ns at slow_cold (``signoff sim signoff/zanvik.toml timing --corner slow_cold``), against 27.9 ns with the comparator's schematic and the 30 ns limit.
The core stood 31 um tall and 41 um long for three reasons.
Every source on a supply had its own stub and a supply track along the whole row, which pushed each signal track one pitch out and ran beside it.
The core rows had ties on both edges, and each channel between them held five or six tracks, one net to a track.
The input pair had six units in each row with the tail at the far end, so the tail, intp, intn and clk tracks ran 15 to 20 um.
Over that height the columns of q, qbar, ready1 and readyb stood one pitch apart, and q coupled 5.2 fF to qbar and ready1 6.1 fF to readyb.

The core was redrawn as follows:

- Sources and dummy gates on a row's own supply join its tie strip in Metal1, so supplies take no track in the rows.
- The core rows keep their ties on the source side only, and their gate tracks start 0.9 um above the gates.
- Nets of one half that do not overlap share a track (TRACK_ORDER groups), so each channel holds two to four tracks.
- The pair is drawn as ABBA over BAAB in units of two 1.5 um fingers, with the tail beside the crossing gap under the resets' clock column.
- outp and outn cross in the middle of the gap, with intp, intn, inp and inn outside them in mirrored order, so the latch nodes' tracks end sooner.
- The logic's columns stand three pitches apart, and the trim, trimenb and vref columns two.

The core now stands 23 um tall and 34 um long, and the comparator measures 44.5 by 81.6 um against 47.8 by 92.2 um.
The table gives the wiring of each net in fF, summed over the coupling capacitors of ``signoff extract signoff/comparator.toml`` (build/extracted/comparator.spice) before and after.

.. list-table::
   :header-rows: 1

   * - Net
     - Before
     - After
   * - clk
     - 16.8
     - 5.6
   * - tail
     - 26.9
     - 15.4
   * - intp, intn
     - 17.8, 17.8
     - 13.3, 13.3
   * - outp, outn
     - 12.3, 12.2
     - 9.3, 9.3
   * - set, clear
     - 13.7, 14.6
     - 6.1, 7.4
   * - q, qbar
     - 15.3, 13.7
     - 8.7, 7.4
   * - ready1, readyb
     - 16.7, 13.0
     - 6.8, 9.1
   * - rdy
     - 4.1
     - 4.2
   * - trimenb, vref
     - 41.7, 36.3
     - 29.9, 24.8
   * - inp, inn
     - 32.3, 31.5
     - 25.3, 24.9
   * - All nets
     - 420.3
     - 306.6

Of the 15.4 fF on tail, about 4.6 fF to each of intp and intn lies between the pair's own source and drain strips and their stubs, which no routing removes.
The last decision now comes at 28.0 ns at slow_cold and at 16.2 ns at tt, against 31.7 and 18.3 ns before (``signoff sim signoff/zanvik.toml timing`` at each corner).

The lighter clock node shortened clockgen's settling delays, and the residue row went to -1.02 LSB at slow_cold and 1.38 LSB at tt in the same runs. Its cause and fix are in Clockgen design failures, section Settling delays shortened by the compact comparator.

Result
------

Figures of ``signoff run -j 1 signoff/comparator.toml`` on the compact core, whose verdict was SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
   * - DRC, kit deck
     - no violation
   * - LVS
     - 151 devices and 14 ports match
   * - Area
     - 3635.4 um²
   * - Wiring
     - 306.6 fF
   * - trim_step at tt, slow_cold, slow_hot, fast_hot
     - 1.59, 1.78, 1.78, 1.78 mV
   * - Trim range at tt
     - -24.0 to +23.7 mV
   * - Middle of the trim range at the four corners
     - -0.08 to -0.24 mV
   * - LU.b and wide-line spaces, project check
     - 0 and 0
   * - Planted fault tie_without_implant
     - caught, 59 N+ areas out of reach of a tie

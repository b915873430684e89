Clockgen design failures
========================

Loop without a DC solution
--------------------------

With clks low at time zero the comparator loop is enabled at the operating point, where it has no stable solution.
The slow_cold run of benches/clockgen_tb.sp failed gmin and source stepping and then stalled in the transient operating point.
The testbench now starts in the sampling phase, with clks high, so clkc is held low at the operating point.

Settling delays too long
------------------------

The first settling delay ran a 40 fF ramp down through 29 kohm of rppd, added a second 40 fF for long, and drove clkc through a NOR and two inverters.
The slow_cold run of benches/clockgen_tb.sp gave 2.9 ns short and 3.8 ns long delays and a clkc fall of 0.28 ns after rdy.
The fixed part of the loop (clkc fall, comparator reset, ramp detection) already takes about 1.2 ns there, so the ramp resistor was cut to a short section with a long section that long bypasses, and clkc is now driven by the NOR itself, which rdy pulls down in one stage.

Conversions too long at slow_cold
---------------------------------

With a 5 um short and a 34 um long section of rppd in the ramp, the whole signoff run gave conversions of 28.9 to 30.9 ns at slow_cold for the sine's samples, so six of the sixteen DONE pulses came after CLKS had risen and the codes were stale (sine fit error 530 LSB at slow_cold), and PD recovery there took three conversions. The timing bench's inputs near mid-scale showed only 28.06 ns, because their residues leave few slow decisions. A slow_cold timing run with inputs of -0.9, +0.9 and +0.7 V gave a last decision at 29.91 ns. The sections were cut to 2 um and 28 um, and the same run gives 28.98 ns with the right codes (43, 980, 876).

Short delay after step 3
------------------------

With the long delay after steps 1 and 2 only, the slow_cold run of the timing bench printed a residue of 1.0 to 1.1 LSB at the fourth comparator clock. At slow_cold the DAC starts to move about 1.0 ns after rdy rises (0.68 ns in the register at the slow Liberty view, the rest in the drivers' break-before-make), so a 1.6 ns delay leaves about 0.4 ns for the 32 units of step 3 and the groups still held at VCM. The register now selects the long delay after steps 1 to 3. A shorter long section (16 um of rppd) cut the conversion by 0.5 ns but left 1.3 LSB after step 1 at slow_cold, so it is 26 um.

Settling delays shortened by the compact comparator
---------------------------------------------------

The settling delay is timed from the fall of rdy, so the comparator's reset lies inside it. The compact comparator layout carries less capacitance on clkc and resets sooner, and the delays it gave ended about 0.1 ns earlier. In ``signoff sim`` timing with the extracted comparator the shortest short and long delays fell to 0.89 and 1.31 ns at tt and the shortest long delay to 2.02 ns at slow_cold, and the residue row went to 1.38 LSB at tt and -1.02 LSB at slow_cold.

The two corners fail in different places. At slow_cold the worst residue follows step 1, where the groups still held at V_CM lag their gates (26.5 mV at the second comparator clock). At tt it follows steps 4 and 5, where group 4 starts toward VREF about 0.85 ns after rdy rises (the register's 0.45 ns at the typical Liberty view, then the driver's break-before-make) and was still 53 mV short when the comparator clock rose 0.92 ns after rdy.

The short section of the ramp was lengthened from 1.7 to 4.3 um of rppd for tt, and the long section from 23 to 25 um for slow_cold. Two trials fixed the split. With 3 and 29 um, tt gave 0.71 LSB after step 5 while slow_cold gave 0.27 LSB after step 1 at a last decision of 28.84 ns.
With 4.3 and 25 um, ``signoff sim signoff/zanvik.toml timing`` with the extracted comparator gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue (LSB)
     - Shortest short and long delays (ns)
     - Last decision (ns)
   * - tt
     - -0.43
     - 0.94 and 1.41
     - 16.7
   * - slow_cold
     - -0.44
     - 1.50 and 2.15
     - 28.75
   * - slow_hot
     - -0.40
     - 1.50 and 2.09
     - 26.5
   * - fast_hot
     - -0.92
     - 0.66 and 1.04
     - 11.6

The residue row is met at tt, slow_cold and slow_hot. fast_hot keeps its VREF ringing after steps 4 and 5. The last decision at slow_cold misses the 28.5 ns aim by 0.25 ns, although it stays under the 30 ns limit. Resizing cannot close both, because rppd and the ramp capacitor add about 25 ps per um of short section to each of nine cycles at slow_cold for 19 ps at tt. A delay timed from the rise of rdy would leave the comparator's reset, and its clock load, out of the delay, but long then changes during the ramp.

Comparator clock pulse when PD falls during sampling
----------------------------------------------------

The start delay's line was driven by smpi, which is low in power-down as well as in the hold phase, so only the pd input of the enable gate kept clkc low in power-down.
When PD fell while CLKS was high, pd released the enable gate two gates before smpi rose, and a tt run of the clockgen loop with PD high from 15 to 45 ns showed a clkc pulse of 1.09 V and about 0.3 ns at 45.3 ns, inside the sampling phase.
The line is now driven by a nand of the gated clock and pdb, so it is high in power-down and while sampling, and the same run shows no clkc edge between PD falling and the end of sampling.

Free latches at the operating point
-----------------------------------

The first copy of long was a flop with nothing that set it in sampling, so its slave loop was a free latch at the operating point, and the slow_cold run of the clockgen loop failed gmin and source stepping and then the transient operating point.
Sampling and PD now set the copy to long, as the cleared register gives, like the copy of ack, and that run then passed.
After the run gate was widened the same failure came back from the comparator's output latch, which has no defined state either, and the bench now starts with q and rdy low, as the comparator's own bench starts with q low.

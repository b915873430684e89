Comparator design failures
==========================

Trim array with scaled switches
-------------------------------

The first trim array used one PMOS switch per bit, scaled with the bit, in series with an NMOS MOS capacitor.
The channel of an on switch was a large part of each bit's capacitance, so the bits were far from binary (bit 1 was 1.47 times bit 0) and the step was 2.4 mV at tt in the offset search of benches/comparator_tb.sp.
Every bit is now built from identical minimum PMOS switches whose open drain and channel form the unit, repeated 2^k times, which made the offset linear in the code with a step of 1.0 to 1.3 mV at tt.

State-dependent offset from the output latch
--------------------------------------------

The first output stage put a NAND latch and the ready gate directly on outp and outn.
Their load on the latch nodes depended on the stored q and on floating stack nodes, which drift over tens of ns.
After 100 ns of reset with q stored low, the nominal comparator read an offset of -1.2 mV at tt and about -5.5 mV at fast_hot at code 16 (tt and fast_hot runs of the offset search in benches/comparator_tb.sp), and the offset was not monotonic in the code.
Identical inverters now isolate outp and outn from the latch, and the same search reads 0.015 mV at code 16 at tt and fast_hot with either stored q.

Output latch slow to flip at slow_cold
--------------------------------------

The ready detector waits until the NOR latch agrees with the new decision, so every decision that flips q costs two more gate delays, and the latch's q stage drives the register's 18 fF through two 1.6 um PMOS in series. A slow_cold timing run with inputs at the edges of codes 682 and 341, whose bits alternate, made only nine decisions before CLKS rose, and the pd bench at slow_cold read stale codes because its input converts to code 674. The set and clear inverters were widened to 1.2 and 0.6 um and both latch stages to twice their width, and the same timing run ends its last decision at 28.90 ns.

Trim plates late at the first clock
-----------------------------------

The first plate drivers of the input-referred trim had 2 um PMOS in series from VREF for bit 4 and a 0.6 um trimen buffer. In a slow_cold run of the offset deck the bit-4 plate reached 90 % of VREF 0.73 ns after trimen, later than the comparator clock, and the bench read a compressed trim range (8.6 mV at code 0 against 21.4 mV afterwards). The PMOS pair of bit 4 was widened to 4 um, the smaller bits in proportion, and the trimen buffer to 2 and 1 um. The plate now reaches 99 % of VREF 0.63 ns after trimen at slow_cold, inside the start delay.

Drawn node capacitance
----------------------

The schematic carried 1 fF of estimated wiring on each latch node. The drawn comparator has 16.5 fF on intp and intn, 10.6 fF on outp and outn and 11 to 14 fF on set, clear, q, qbar and the ready nodes (signoff run of comparator.toml, 385 fF of wiring in all). With the extracted netlist in the converter the timing bench gave a last decision of 35.6 ns at slow_hot and 21.9 ns at tt, against 26.7 and 16.6 ns on the schematic, and the first-clock residue at codes 0 and 31 reached 1.23 LSB, because the trim plates also carry 8 to 11 fF of wiring each. The latch, resets, set and clear inverters, output latch, ready detector and rdy driver were widened by 1.5 to 2, the tail to 12 um, the plate drivers and the trimen gate in clockgen made stronger, and the settling ramps shortened. The timing bench then gives 31.7 ns at slow_cold, 28.9 ns at slow_hot and 18.3 ns at tt, with every first-clock residue under 0.41 LSB. The last decision at slow_cold is still over the limit, and a tighter layout of the latch and its output stages, whose nodes are routed over long channel tracks, is the fix at the cause.

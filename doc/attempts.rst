Attempts at missed limits
=========================

Each attempt at a limit that was missed is kept here with its figure and the run that gave it. A row stays in signoff/pending until it is met, or until analysis and three recorded attempts show it out of reach.

Conversion time at slow_cold (function, last_decision, pd_recovery)
--------------------------------------------------------------------

The specification's 30 ns for the last decision is also the end of the hold, and DONE follows the last decision by the register's delay (0.8 ns at the slow Liberty view), so a conversion must end its last decision near 29 ns at slow_cold for D to be updated before CLKS rises.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure and run
   * - 1
     - First complete converter
     - First whole signoff run: sine fit error 530.4 LSB at slow_cold with 6 of 16 DONE pulses after CLKS rose, PD recovery 3 conversions at slow_cold, timing bench 28.06 ns (inputs near codes 512 and 768 only).
   * - 2
     - Settling-delay resistors in clockgen cut from 5 and 34 um to 2 and 28 um
     - ``signoff sim`` sine at slow_cold: 538.4 LSB with one DONE pulse 30.0 ns after sampling. Timing with inputs at -0.9, +0.9 and +0.7 V: 29.91 ns before, 28.98 ns after. PD recovery at slow_cold still 3, because its input converts to code 674, whose bits alternate.
   * - 3
     - Comparator output latch and its set and clear inverters widened, so a flip of q costs less
     - ``signoff sim`` timing at slow_cold with inputs at the edges of codes 512, 682 and 341: nine decisions only before, 28.90 ns after. CI run: 28.90 ns at slow_cold, sine fit error 0.66 LSB at slow_cold with every DONE in time, PD recovery by the second conversion at every corner.

Comparator trim (trim_step, offset_trimmed)
-------------------------------------------

The capacitive trim on the integrating nodes moves the offset by dC/C times the input pair's I_D/g_m, which is 2.7 times larger at fast_hot than at slow_cold for the NMOS pair chosen for speed. The offset sigma before trim, measured over 16 fixed-seed samples in the CI run, is 3.2 to 3.9 mV. Covering five sigma at slow_cold (about 18 mV) with 15 steps needs 1.2 mV a step there, which becomes 3.2 mV at fast_hot, over the 2 mV limit. With a 5-bit trim of this kind the two rows cannot both be met. A trim whose strength does not follow I_D/g_m, or a sixth bit, is needed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure and run
   * - 1
     - One PMOS switch a bit, scaled with the bit, in series with an NMOS capacitor
     - benches/comparator_tb.sp at tt: bits far from binary (bit 1 was 1.47 times bit 0), step 2.4 mV.
   * - 2
     - Every bit built from identical minimum PMOS switches with open drains, repeated 2^k times
     - benches/comparator_tb.sp: largest step 0.85 mV at slow_cold and 2.11 mV at fast_hot, range +9.3 and -10.2 mV at slow_cold. CI run: trim_step up to 1.52 mV at tt and 8.96 mV in one fast_hot sample, offset after trim up to 3.17 mV in one slow_cold sample.

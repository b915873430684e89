Decoupling design failures
==========================

Reference ringing through the decision
--------------------------------------

The first reference bank was 15 pF behind 8 ohm. With the input-referred trim in place, the tt run of the timing bench printed top-plate residues of up to 1.37 LSB. Splitting the residue by bottom plate showed that the groups held at VREF moved by 9 mV between the comparator clock and its decision, because VREF itself swung by that much. A step draws up to 0.7 pC from VREF (64 units from VSS to VREF at step 1), which dips a 15 pF bank by tens of millivolts, and the bank then rings with the bond wire. Because one side holds more units at VREF than the other, the swing appears as a differential error.

The bank was enlarged to 60 pF (44 units of 1.35 pF). With 4 ohm in series it still overshot by 2.9 mV at the step-1 decision at tt (0.74 LSB of residue). The series resistor was then raised to about 7.5 ohm, twice sqrt(L/C), so that the bank and the bond wire are critically damped, and the residue of that decision fell below 0.5 LSB at every corner.

Reference ringing with the buffered register
--------------------------------------------

With the register's rdy and q pins at the 15 and 8 fF projected for its buffered version, the settling delays end earlier, and the timing bench gave residues of -0.94 LSB at fast_hot and -0.51 LSB at slow_hot, at the second and fifth decisions. In both cases the groups held at VREF moved with VREF itself, by up to 6.4 mV within a decision at fast_hot. The units on the pin ring with the bond wire, and the series resistor damps them only as a load beside them.

The DAC's current was recovered from the VREF waveform of those runs and replayed into the bank with other splits, which gave the smallest change within a decision with one or two units on the pin and the rest behind the same resistor. The timing bench then gave the residues below, with the same projected register and the same clockgen (``signoff sim`` timing at each corner on clones of commit df07204, with the register's pin loads of its delays include set to the projected values).

.. list-table::
   :header-rows: 1

   * - Units on the pin
     - tt (LSB)
     - slow_cold (LSB)
     - slow_hot (LSB)
     - fast_hot (LSB)
   * - 7
     - 0.23
     - -0.31
     - -0.51
     - -0.94
   * - 2
     - -0.38
     - -0.33
     - 0.52
     - 0.39
   * - 1
     - -0.46
     - -0.34
     - 0.43
     - -0.24

One unit on the pin holds every corner within 0.5 LSB. The worst residue, at the fifth decision at tt, is 0.46 LSB, so the bank alone does not reach 0.45 LSB. Lengthening the ramp's short section from 4.3 to 5.8 um of rppd helped slow_hot (0.45 LSB with two units on the pin) but not tt, where the fifth decision's residue grew to 0.50 LSB with two units and 0.52 LSB with one.

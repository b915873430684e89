Decoupling design failures
==========================

Reference ringing through the decision
--------------------------------------

The first reference bank was 15 pF behind 8 ohm. With the input-referred trim in place, the tt run of the timing bench printed top-plate residues of up to 1.37 LSB. Splitting the residue by bottom plate showed that the groups held at VREF moved by 9 mV between the comparator clock and its decision, because VREF itself swung by that much. A step draws up to 0.7 pC from VREF (64 units from VSS to VREF at step 1), which dips a 15 pF bank by tens of millivolts, and the bank then rings with the bond wire. Because one side holds more units at VREF than the other, the swing appears as a differential error.

The bank was enlarged to 60 pF (44 units of 1.35 pF). With 4 ohm in series it still overshot by 2.9 mV at the step-1 decision at tt (0.74 LSB of residue). The series resistor was then raised to about 7.5 ohm, twice sqrt(L/C), so that the bank and the bond wire are critically damped, and the residue of that decision fell below 0.5 LSB at every corner.

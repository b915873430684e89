Capacitor DAC design failures
=============================

VCM shorted to VSS at every step
--------------------------------

In the first driver the switch to VSS and the VCM transmission gate of a group were turned over by paths of equal length, so both conducted for a while and the bottom plate sat near 0.25 V. In a slow_cold run of one array stepping group 6 (a scratch deck, not kept) the top plate stayed 3 mV from its final value 0.6 ns after the control edge and settled to a quarter LSB only after 1.3 ns. The VREF and VSS switches now wait for the transmission gate's NMOS gate to fall (a NOR of the control with that gate), and the same run settles in 1.1 ns.

Transmission gate turned off late
---------------------------------

With the transmission gate driven through a NAND, an inverter and a tapered inverter pair, the break-before-make above cost six gate delays, and the bottom plate started to move 0.7 ns after the control edge at slow_cold. The gate is now decoded by one NOR straight from the register's outputs, and the plate moves 0.5 ns after the edge.

Slow switches to VREF at the fast corners
-----------------------------------------

The PMOS switches to VREF see only VREF as their gate drive, at every corner, while the settling delays shrink at fast_hot. With 1.2 um a unit the bottom plate of group 5 was still 29 mV short of VREF at the decision after step 4 in the fast_hot run of the timing bench, a residue of 0.53 LSB. The switches were widened to 2.0 um a unit.

Bootstrap switch failures
=========================

Slow gate turn-off
------------------

With a 2 um cascode and a 2 um discharge device the gate of the switch fell slowly, so the moment of sampling moved with the threshold of the switch and therefore with the input. The tt run of benches/bootstrap_tb.sp showed 0.55 mV rms of nonlinear error on the differential held value, against 0.3 mV allowed. Both devices were widened to 12 um, and the same run now gives 0.11 mV.

Hold leakage at fast_hot
------------------------

A 24 um switch leaked 0.82 mV onto the held top plate in 28 ns with the input at the opposite rail, in the fast_hot run of benches/bootstrap_tb.sp. A longer channel made it worse (0.18 um leaked 2.1 mV), because the kit's short-channel threshold is highest at 0.13 um. The switch was reduced to 14 um and the boost capacitor kept at 18 by 18 um so that the on-resistance at slow_cold stays near 100 ohm, and the leakage is now 0.41 mV.

Bottom plate below ground at track start
----------------------------------------

At the start of tracking the gate was charged from the boost capacitor before the bottom plate was tied to the input, so the bottom plate fell to -0.35 V. The slow_cold_hv run of benches/bootstrap_stress.sp showed 1.73 V across the start and release devices. The PMOS that parks the cascode source at VDD was widened to 4 um, so the gate is first charged from the supply, and the lift and start devices were made smaller. The peak is now 1.42 V.

Assist device stopped the boost
-------------------------------

A PMOS from the input to the bottom plate, added to hold the bottom plate up, raised it before the lift node was pulled low. With a 1.0 V input at slow_cold the boost never completed and the on-resistance was 2.4 kohm in the slow_cold run of benches/bootstrap_tb.sp. The device was removed.

Cascode overstress at hold start
--------------------------------

When the discharge device turns on, the cascode source falls from VDD before the cascode conducts, while the switch gate is still at the input plus VDD. With the DAC load of 2.95 pF and 45 fF on the top plate and smp falling 80 ps after smpb rises, as clockgen drives them, benches/bootstrap_stress.sp showed 1.59 V across the cascode at slow_cold and 1.64 V at ss, 1.32 V and -20 C (``--at vdd=1.32``) for about 30 ps. The same ss 1.32 V run showed 1.56 V across the release device, because the falling gate dragged lift 0.23 V below ground once the follow device had turned off.

A 20 fF cap_cmim from the gate to the cascode source now makes the gate follow the source down, and a 0.5 um NMOS driven by smpb raises lift before smp falls. In ``signoff sim`` runs of the stress bench the largest terminal voltage of any device is 1.33 V at tt, 1.34 V at slow_cold, 1.31 V at slow_hot, 1.40 V at fast_hot and 1.44 V at ss 1.32 V -20 C (the raise device's gate to source while smp rises at track start), and the cascode's largest is 1.39 V at ss 1.32 V -20 C. In benches/bootstrap_tb.sp the nonlinear error is 0.13 mV at tt and 0.18 mV at slow_cold, the on-resistance at 1.0 V is 119 ohm at slow_cold, and the hold leakage at fast_hot is 0.413 mV against 0.414 mV before.

These attempts failed:

.. list-table::
   :header-rows: 1

   * - Change
     - Figure and run
   * - An 8 um NMOS from VDD to the cascode source with its gate on the switch gate, holding the source up while the gate is high
     - Cascode 1.42 V in the ss 1.32 V -20 C stress run, but the clamp's channel forms during tracking only for high inputs, so it loads the boosted gate unevenly. benches/bootstrap_tb.sp at slow_cold gave 0.24 mV of nonlinear error against 0.12 mV before, and 113 ohm at 1.0 V against 104 ohm. A 5 um clamp left the cascode at 1.49 V.
   * - The clamp with the reset device widened from 2 to 4 um, so the bottom plate dips less at hold start
     - Release device still at 1.51 V in the ss 1.32 V -20 C stress run, and 0.19 mV of nonlinear error at tt.
   * - With the clamp and the 4 um reset device, a 1 um start device or a 2 fF capacitor from smpb to lift
     - 1.48 V and 1.47 V across the release device in the ss 1.32 V -20 C stress run, too little margin.
   * - The gate to cascode source capacitor without the raise device
     - Release device at 1.55 V in the ss 1.32 V -20 C stress run, since nothing lifts lift before smp falls.
   * - The coupling capacitor with the boost capacitor grown to 20 by 20 um to win back the on-resistance
     - 107 ohm and 0.14 mV at slow_cold, but 0.415 mV of hold leakage at fast_hot against 0.414 mV before, because the larger gate swing injects more charge. The plate sampled at 0 V starts the hold at -7.28 mV instead of -7.18 mV, and the off switch leaks more into it.

The order of the clocks matters. With smp falling 50 ps before smpb rises, the start device sees 1.59 V in the ss 1.32 V -20 C run, before this change as well as after it. clockgen derives smp from smpb through an inverter, so smp always follows.

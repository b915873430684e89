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

Open: cascode overstress at hold start
--------------------------------------

When the discharge device turns on, the cascode source falls before the gate does, and the cascode sees 1.59 V at slow_cold and 1.63 V at slow_cold_hv for about 30 ps (1.52 V at tt, 1.44 V at fast_hot). A weaker discharge device keeps it under 1.5 V but brings the sampling distortion back to 0.5 mV or more, and a capacitor on the cascode source or a wider cascode did not help. This limit is not met yet.

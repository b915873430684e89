Comparator design failures
==========================

Trim array with scaled switches
-------------------------------

The first trim array used one PMOS switch per bit, scaled with the bit, in series with an NMOS MOS capacitor.
The channel of an on switch was a large part of each bit's capacitance, so the bits were far from binary (bit 1 was 1.47 times bit 0) and the step was 2.4 mV at tt in the offset search of benches/comparator_tb.sp.
Every bit is now built from identical minimum PMOS switches whose open drain and channel form the unit, repeated 2^k times, which made the offset linear in the code with a step of 1.0 to 1.3 mV at tt.

State-dependent offset from the output latch
--------------------------------------------

With outp and outn driving the top devices of the NAND latch's NMOS stacks, the gate load seen by the latch nodes depended on the stored q.
The slow_cold run of benches/comparator_tb.sp then decided a 0.1 mV input wrongly after a decision of the other sign.
The outp and outn devices were moved to the bottom of the stacks, where their drains no longer follow q, and the same run resolves 0.1 mV in both directions.

Offset search straight after the operating point
------------------------------------------------

The offset search first made its decision 1 ns after the operating point.
At fast_hot the nominal comparator then read an offset of about -5.5 mV at code 16 and the offset was not monotonic in the code (fast_hot run of benches/comparator_tb.sp), while the same circuit resolved 0.1 mV in both directions after a 150 ns reset in the timing part of the bench.
Floating nodes start from op values set by leakage and need tens of ns to settle there, and with the decision after 100 ns of reset the nominal offset reads between -0.3 and -0.1 mV.
The search now makes its decision at 100 ns.

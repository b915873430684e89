Testbench failures
==================

Floating top plates at the operating point
------------------------------------------

The first harness started CLKS low, so the sampling switches were open at time zero and the top plates were joined to nothing but capacitors. The tt run of the timing bench failed gmin and source stepping. The harness now starts in the tracking phase, with CLKS high until 10 ns, which also holds the comparator clock low while the operating point is solved.

Offset read right after a trim code change
------------------------------------------

The first offset bench bisected each code straight after the operating point or after the previous code. On the tt comparator it read +2.09 mV at code 16 where a search after 100 ns of clocked reset read 0.01 mV, and 2.3 mV off at code 31 after code 0. The trim units' floating drains need tens of nanoseconds of clocking to reach their working level. Each code now gets 40 ns of clocked settling before its bisection, and code 16 reads 0.010 mV.

Loose tolerance and Gear integration
------------------------------------

With method=gear and reltol=1e-3 the bisection of the comparator read +2.55 mV at code 16 where reltol=1e-4 read -1.66 mV on the same mismatch sample. The trapezoidal method with reltol=1e-3 read -1.663 mV, equal to the tight run, in a third of its time, so the offset decks use it.

Staircase one conversion late
-----------------------------

The first dc bench changed each input one period too late, so the record ended before the last inputs were converted, both end points read the same code and the slope came out as zero (ZeroDivisionError in the tt run). The staircase now changes input k 2 ns after conversion k-1 has sampled, and a pytest case checks the level at every sampling instant.

Timing inputs that hid the slowest conversions
----------------------------------------------

The first timing bench took its three inputs a quarter LSB from the edges of codes 512 and 768. Their bits hardly alternate, so the comparator's latch rarely flipped and the bench read 28.06 ns at slow_cold while the sine bench's conversions took up to 30.9 ns there. The bench now converts the edges of codes 512, 682 and 341, and runs with a 50 ns period so that a conversion longer than the product's 30 ns hold is timed instead of being cut short.

Offset steps from the time step
-------------------------------

The offset bench of the input-referred trim first ran with reltol=1e-3 and a 50 ps print step. In its fast_hot run one sample showed a step of 2.02 mV between codes 16 and 17 while its neighbours read 1.26 to 1.45 mV. On one tt sample, against a run with a 20 ps step and reltol=1e-4, the 50 ps run read up to 0.07 mV off and a run with reltol=1e-3 and a 0.3 ns maximum step up to 0.6 mV off. A run with reltol=1e-4 and a 0.3 ns maximum step agreed with the reference within 0.005 mV at every code and took the same time as the loose run, so the offset decks use it.

Trim code changed inside a conversion
-------------------------------------

The first timing bench with conversions at codes 0 and 31 changed TRIM 2 ns after sampling had ended, and the first-clock residue of those conversions read 23 LSB at slow_cold. TRIM is static in use, so the bench now changes it while the input is tracked.

Operating point with an input near the rails
--------------------------------------------

The dc conversions of the ends (inputs of -0.95 and +0.95 V, 0.025 and 0.975 V on the pins) failed their operating point at slow_cold, through gmin and source stepping and the transient operating point, first seen in the slow_cold run of the settled-code bench. The same deck with inputs of +-0.3 V solved at once, and the bootstrap switch of the first converter failed the same way, so the extreme input at time zero is the cause rather than a block. The staircase now starts both inputs at the common mode and reaches the first input 0.3 ns into the first tracking phase, which is the warm-up conversion.

PD recovery passed when no conversion finished
----------------------------------------------

With the extracted comparator at slow_cold no conversion of the pd bench raised DONE before CLKS rose, D stayed cleared, and the bench still printed first_valid = 1, because four equal codes of zero agree with the last of them (``signoff sim`` pd at slow_cold). The recovery now counts only conversions that raised DONE, and a record whose last conversion never finished reads one past its length.

Offset runs stopped on a time step
----------------------------------

With the extracted comparator two of the 64 offset samples of the CI run of commit ec1a7c1 (fast_hot samples 4 and 16) stopped with 'timestep too small' at node vref, in the trapezoidal method, during a decision. A ``signoff sim`` of the offset bench at every corner with Gear integration stopped on slow_cold samples 7 and 12, again at vref. The deck's reference, a 5 ohm source resistance into 60 pF, was taken for the cause, and the offset decks now drive vref from an ideal source. The trim arrays draw about 70 fF of charge from VREF at each decision, which would move the converter's 59 pF bank by 0.1 % of the injection, so the bank has no place in a bench of the comparator alone.

The stops went on with the ideal reference. ``signoff sim`` of the offset bench at every corner stopped on 2 of 64 corner runs with the trapezoidal method (slow_hot and fast_hot sample 12), on 5 others with 1 fF added on the switch nodes, on slow_cold samples 2 and 6 with Gear, and on slow_cold samples 2, 9 and 13 with Gear and the testbench's switches modelled as smooth conductances, now at nodes inp and inp_sw. A larger Newton iteration limit (itl4 of 100) did not help. Every stop came 0.2 to 1 ns after a comparator clock, with the bisection within a fraction of a millivolt of the trip point. In the stopped run of slow_cold sample 9 the latch's outputs stood at 0.45 and 0.58 V 0.9 ns after the clock, still near metastability, with the integrating nodes and the tail within a few millivolts of ground, so the input pair sat at a drain-source voltage of about zero. Which run stops changes with any small change of the deck: the same run passed its stop with a 0.1 ns maximum step, with rshunt of 1e9 ohm, with gmin of 1e-10 and with the trapezoidal method, and hand runs of three other stopped runs finished with Gear or with smooth switches.

The offset decks now use Gear integration, as the kit's notes on ngspice advise, with the ideal reference, and a run that stops on its time step is repeated once with a 0.2 ns maximum step instead of 0.3 ns. The bench prints that it did so and where the first run stopped, and a repeat that stops as well fails its sample. Gear costs about 25 % more than the trapezoidal method here. In the hand runs above, runs of one deck that differed only in the switch model agreed within 0.001 mV, and Gear and the trapezoidal method within 0.03 to 0.16 mV, under two 0.094 mV bisection steps. No run compares the two maximum steps at the same codes yet.

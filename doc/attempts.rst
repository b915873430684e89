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
   * - 4
     - Input-referred trim with a 1 ns start delay, VCM gates of 4 um a unit, settling delays of 2.25 and 1.57 ns, long delay after steps 1 to 3, reference bank on the pin
     - ``signoff sim`` timing at every corner on the schematic: 27.91 ns at slow_cold, which meets the 28.0 ns aim before drawing. The register with q gated into each bit flop had slowed every decision (28.92 ns), see the register's power below.
   * - 5
     - Extracted comparator in the converter, as first drawn
     - ``signoff sim`` timing: 35.6 ns at slow_hot, 21.9 ns at tt, because every latch node carries 10 to 17 fF of drawn wiring.
   * - 6
     - Latch, resets, output stages and ready detector widened 1.5 to 2 times, tail 9 um
     - ``signoff sim`` timing, extracted: 31.6 ns at slow_cold, 29.0 ns at slow_hot.
   * - 7
     - Tail 12 um, latch 4 and 2.5 um, settling ramps shortened to 1.7 and 23 um of rppd
     - ``signoff sim`` timing, extracted: 31.7 ns at slow_cold, 28.9 ns at slow_hot, 18.3 ns at tt, with the residue at slow_cold at 0.42 LSB. Wider devices add as much capacitance as they add current, so the decisions stay at 1.0 to 1.7 ns at slow_cold. The limit is missed on the extracted comparator after three attempts; the analysis points at the drawn wiring of the latch and its output stages.
   * - 8
     - Comparator core redrawn compactly with the schematic's sizes: supplies joined in Metal1, no gate-side ties in the core, shared tracks, pair as ABBA over BAAB beside the tail, logic columns three pitches apart (Comparator layout failures, section Slow last decision from spread-out wiring)
     - ``signoff sim`` timing, extracted: 28.0 ns at slow_cold and 16.2 ns at tt, which meets the limit and the 28.5 ns aim. The residue went to -1.02 LSB at slow_cold and 1.38 LSB at tt in the same runs, because the lighter clock node shortens clockgen's settling delays (Comparator layout failures, same section).
   * - 9
     - Clockgen's ramp sections lengthened to 4.3 and 25 um of rppd for the residue row (Top-plate residue, attempt 7)
     - ``signoff sim`` timing, extracted: 28.75 ns at slow_cold, 26.5 ns at slow_hot, 16.7 ns at tt. The limit is met and the 28.5 ns aim is missed by 0.25 ns.

Register power (aim of 0.12 mW at tt)
-------------------------------------

The plan aims at 0.12 mW of OpenSTA power for the register, so that the total stays under 0.45 mW at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure and run
   * - 1
     - Binary decision counter and a long flop on every rdy edge
     - make power: 0.226 mW.
   * - 2
     - A flag latch a decision behind its own gated clock, q gated into each bit flop by its enable, code held in latches
     - make power: 0.117 mW. The register's q pin then loaded the comparator's output latch with 53.5 fF instead of 17.9 fF, and the slow_cold timing bench rose from 27.85 to 28.92 ns.
   * - 3
     - As attempt 2, with q straight to the bit flops (16.4 fF)
     - make power: 0.126 mW, over the aim by 6 uW, with the timing bench back at 27.91 ns at slow_cold. The total power at tt is judged by the power bench.

Comparator trim (trim_step, offset_trimmed)
-------------------------------------------

The capacitive trim on the integrating nodes moved the offset by dC/C times the input pair's I_D/g_m, which is 2.7 times larger at fast_hot than at slow_cold for the NMOS pair chosen for speed. Covering five sigma at slow_cold with 15 steps needed 1.2 mV a step there, which became 3.2 mV at fast_hot, over the 2 mV limit. The third attempt refers the trim to the input, as a ratio of MIM capacitances, and meets both rows on the schematic.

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
     - benches/comparator_tb.sp: largest step 0.85 mV at slow_cold and 2.11 mV at fast_hot, range +9.3 and -10.2 mV at slow_cold. CI run of the first converter: trim_step up to 1.52 mV at tt and 8.96 mV in one fast_hot sample, offset after trim up to 3.17 mV in one slow_cold sample.
   * - 3
     - Binary arrays of 1.14 um cap_cmim units on both top plates, bottom plates stepped from VSS to VREF by trimen, P with the code and N with its complement
     - ``signoff sim`` offset on the schematic, 16 samples at each corner: trim_step 1.41 to 1.48 mV at tt, 1.41 to 1.47 mV at slow_cold and 1.45 to 1.55 mV at fast_hot; offset after trim within -1.0 and +0.8 mV; sigma before trim 4.0 to 4.7 mV. Met.
   * - 4
     - Extracted comparator, compact drawing; the offset decks on an ideal reference with Gear integration, a run that stops on its time step repeated once with a smaller maximum step (see the design failure note on offset runs)
     - ``signoff sim`` offset at every corner, 16 samples each, all 64 finished (four after one repeat): trim_step 1.594 to 1.782 mV, offset after trim within -0.98 and +1.12 mV, sigma before trim 3.33 to 3.63 mV. Met.

Top-plate residue (the project's own row, 0.5 LSB)
--------------------------------------------------

The timing bench prints the change of the top-plate difference between every comparator clock and its decision, from the bottom plates' charge. At the slow corners the groups held at VCM set it. At the fast corners VREF, which reaches the DAC through 1 nH of bond wire, still rings during the short settling delays (0.67 ns at fast_hot), and the extra units at VREF on one side turn its swing into a differential error.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure and run
   * - 1
     - First input-referred trim converter, 15 pF reference bank behind 8 ohm
     - ``signoff sim`` timing at tt: 1.37 LSB, from 9 mV of VREF swing inside the decision.
   * - 2
     - 60 pF bank behind 4 ohm, then 7.5 ohm, long delay after step 3 too, VREF switches 2.0 um a unit
     - ``signoff sim`` timing at every corner: 0.53 LSB at tt and 0.49 LSB at fast_hot.
   * - 3
     - 9.5 pF of the bank moved onto the pin, 50 pF behind the damping resistor
     - ``signoff sim`` timing: 0.28 LSB at tt, 0.39 at slow_cold, 0.49 at slow_hot, 0.55 at fast_hot.
   * - 4
     - 100 pF bank (16 pF on the pin) behind 6.3 ohm
     - ``signoff sim`` timing: 0.74 LSB at fast_hot, so the bank went back to attempt 3.
   * - 5
     - Attempt 3 with the register of a flag a decision, then VREF switches back to 1.2 um a unit
     - ``signoff sim`` timing at fast_hot: 0.83 LSB with 2.0 um, 1.27 LSB with 1.2 um, because the narrower switches leave group 5 short of VREF.
   * - 6
     - 27 pF of the 60 pF bank on the pin, 33 pF behind the damping resistor
     - ``signoff sim`` timing at fast_hot: 1.64 LSB. Less of the bank behind the resistor damps the bond wire less.
   * - 7
     - Compact comparator layout, then clockgen's ramp sections lengthened from 1.7 and 23 um of rppd to 4.3 and 25 um (Clockgen design failures, section Settling delays shortened by the compact comparator)
     - ``signoff sim`` timing, extracted: 1.38 LSB at tt and -1.02 LSB at slow_cold before, then -0.43 LSB at tt, -0.44 at slow_cold, -0.40 at slow_hot and -0.92 at fast_hot. A trial with 3 and 29 um gave 0.71 LSB at tt after step 5.

The row stays pending at -0.92 LSB (fast_hot), its best figure with the extracted comparator and the present register. A residue under 1 LSB still leaves every code within the 2 LSB of validity, but the 0.5 LSB margin the plan asks for is not reached at the fast corners, where the settling delays are shortest and the bond wire's ringing does not scale with the corner. A settling delay with a floor set by the bond wire, rather than one that shrinks with the process, is the next step.


With the handshake of the document Bit cycle, the settling delays start at the later of rdy falling and ack toggling, and the register of nand-set latches has rdy and q pins of its own. The attempts below were run with that clockgen on clones of commit df07204 (the register's synthesised delays, ``signoff sim`` timing at each corner, schematic blocks with the extracted comparator).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure and run
   * - 8
     - Ramp sections of 4.3 and 27 um, then 4.3 and 36 um, then 5.5 and 8 um short sections with 36 um, register pins of 94.6 fF (rdy) and 29.6 fF (q)
     - Worst residue -0.501 / -0.298 / 0.213 / -0.786 LSB (tt, slow_cold, slow_hot, fast_hot) with 27 um; 0.180 LSB at fast_hot with 36 um, where tt reaches -0.505 and slow_cold's last decision 32.46 ns. Longer short sections did not help tt (-0.510 and +0.505 LSB).
   * - 9
     - Ramp sections of 4.3 and 31 um (the committed clockgen)
     - -0.498 / -0.298 / 0.195 / 0.424 LSB, all within the row, with 0.002 LSB of margin at tt.
   * - 10
     - rdy and q pins projected for a buffered register (15 and 8 fF), then the VREF bank split 2 and 1 units on the pin with the rest behind its damping resistor (document Decoupling failures, section Reference ringing with the buffered register)
     - With 7 units on the pin: 0.230 / -0.306 / -0.511 / -0.941 LSB. With 1 unit: -0.457 / -0.336 / 0.430 / -0.242 LSB, every corner within the row, the committed bank.


Total power (aim of 0.45 mW at tt)
----------------------------------

The limit is 0.5 mW at tt; the plan aims at 0.45 mW for margin. The first converter measured 0.487 mW (its CI run). The CI run of commit ec1a7c1 measured 0.494 mW: VDD 277 uW, VREF 85 uW, VCM 5.8 uW by its magnitude, and the register's 0.126 mW. The register's rework saved 0.100 mW, but the DAC unit grew 17 %, the VREF switches widened to 2 um a unit, and the comparator's latch, output stages and plate drivers grew for the drawn wiring. The limit is met with 1 % of margin, and the aim is missed.

Routed register (delays and power behind the converter's rows)
--------------------------------------------------------------

The converter benches take the register's clock-to-output delays from make delays and its power from make power, both on the synthesised netlist. Routed by the stock OpenROAD flow, the register is slower and draws more. With the default floorplan its controls follow rdy by 1.275 ns at the slow view against 0.718 ns, and it takes 184 uW at tt against 126 uW, which would put the power row near 0.536 mW against its 0.5 mW limit. Four floorplans were tried, each with its figures in the document sar_logic flow, section Floorplans tried:

#. The default floorplan (115.8 um die, 20 um margin, clock trees of sg13g2_buf_1): 1.275 ns, 184 uW, setup 0 and hold 0.156 ns.
#. 65 % utilisation, a 3 um margin, rails and stripes, pins by side, no clock tree: 1.099 ns, 160 uW, setup missed by 5 ps.
#. The same without timing-driven placement: 0.979 ns, 161 uW, setup missed by 18 ps.
#. The same without timing repair after the clock step: 0.980 ns, 160 uW, setup missed by 41 ps.

The default floorplan stays, because it is the one that meets setup and hold, and the converter benches still use the synthesised netlist's figures. The item stands in signoff/pending as routed_register. The next steps are to limit the resizer's buffering of q, whose 20 loads are what the compact floorplans miss setup on, and to keep the flow's setup repair off the outputs, which it chases on paths that only its mixed-corner timing shows.

Model agreement (model_agreement, 1 LSB)
----------------------------------------

The dc bench compares the model with its noise off against the transistors on the bench's 16 inputs at every corner. In the CI runs of commits 84fe05e and c85115f the worst difference was 0 LSB at tt, 1 LSB at slow_cold and slow_hot, and 2 LSB at fast_hot, each at the +0.3 V input and each with the model's code lower. At fast_hot the transistors' code there lies 0.63 LSB above the endpoint line, while every input placed beside a code edge of steps 1 to 4 agrees exactly.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure and run
   * - 1
     - The pedestal's change with the input level and the capacitance between the two top plates added to the model
     - ``signoff sim`` dc at tt: the gain had differed from the transistors' by 0.1 to 0.2 %, about 0.4 LSB at 0.95 V, and the codes beside the edges then agreed at every corner. CI runs of 84fe05e and c85115f: 2 LSB at fast_hot.
   * - 2
     - The DAC's move delayed by t_dac after the register's controls, then settling with dac_tau, both read from the times at which the plate difference covers half and 90 % of each move of the bench's own conversions
     - ``signoff sim`` dc at every corner on commit 0c06ae7: 0 LSB at tt, slow_cold and slow_hot, and 1 LSB at fast_hot (+0.3 V input, 673 on the transistors and 672 in the model). Met. With the handshake, ack after t_ack and long taken as clkc rises, the CI run of 84b2e09 gives the same 0, 0, 0 and 1 LSB.

The miss of attempt 1 was traced decision by decision on the +0.3 V input in ``signoff sim`` dc at fast_hot on commit a9a3874. Only the fifth decision differed: the transistors read +1.48 LSB at the comparator clock and the model -0.17 LSB, while the same model with a DAC that settles at once read +0.93 LSB and gave 672. The model started each move when rdy rose and took dac_tau from the plate difference left at the next clock against its value at the next decision, which also carries the comparator's kickback, so dac_tau came out at 0.22 ns. On the transistors the plate difference covers half of a move 0.46 to 0.60 ns after rdy rises and then settles with about 0.03 ns, because the move waits for the register and the drivers. With the delay and the time constant apart the model reads the same moves as settled at every corner (t_dac 0.52 ns at fast_hot, 0.75 ns at tt and 1.19 ns at the slow corners, dac_tau 0.030 to 0.044 ns, in the runs of commit 0c06ae7).

VREF was the first candidate. In the same fast_hot run it stood 3.7 mV low at the fifth clock, which accounts for +0.55 LSB of the transistors' reading there. The reference's response to a charge step falls back within about 1 ns and changes sign within 0.2 ns of the step, so its value at a clock depends on the step's timing to tens of picoseconds. That response comes from a hand run of the decoupling block behind the harness's bond wire with a 100 fC current pulse at fast_hot, whose deck is not kept in the project. The model leaves it out, and the remaining 1 LSB at fast_hot is of that size.

ack after the controls (architecture, Bit cycle)
------------------------------------------------

ack must never toggle before the latest control of its own step, at any Liberty view, and should follow it by little, because an ack later than rdy's fall (about 0.70 ns after rdy rises at slow_cold) starts every settling delay. The figure is ack's earliest edge through its own step's gates less that step's latest control, from make delays on the synthesised netlist; a negative figure means that ack leads.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure and run
   * - 1
     - ack a nand2 latch set at odd steps and reset at even ones by nand2 gates of rdy, flat 10 fF loads
     - Leads by up to 0.331 ns at the slow view (0.137 ns at the fast view).
   * - 2
     - ack derived from the controls' complementary latch outputs (nand2, a21oi, nor4, nand3)
     - Even steps trail by 0.34 to 0.35 ns and the latest edge comes 1.218 ns after rdy at the slow view. Reverted.
   * - 3
     - nand3 set and reset gates, an output gate of the same kind as the controls' loaded like the most loaded control (28.85 fF), the odd-step input on the middle pin (the last of six variants)
     - Least margin 0.021 / 0.008 / -0.000 ns at the slow, typical and fast views, all at step 3, but the even steps trail by up to 0.218 ns and the latest edge is 0.94 ns after rdy at the slow view. In the timing bench at slow_cold that ack started every settling delay, and the last decision rose from 28.15 to 30.41 ns.
   * - 4
     - ack from the inverter of the latch's clear side, one inverter pair on the reset path
     - Latest edge 0.737 ns at the slow view, but ack leads the step-2 controls by 0.062 ns (0.036 ns at the fast view).
   * - 5
     - An inv_2 driver and two inverter pairs on the reset path
     - Latest edge 0.711 ns, still leading step 2 by 0.034 ns at the slow view and step 1 by 0.002 ns at the fast view.
   * - 6
     - An inv_2 driver, three inverter pairs, rdy on the step-1 gate's input farthest from its output (the committed register)
     - ack follows every step's latest control by 0.037 to 0.188 / 0.021 / 0.006 / 0.015 ns at the slow, typical, fast and 1.35 V slow views, and its latest edge is 0.742 ns at the slow view, 0.04 ns past rdy's fall at slow_cold. One inverter pair is too coarse a step between attempts 5 and 6.

All figures of this section come from make delays on the synthesised netlist with real loads, in work copies of the register before commit eb750d5, which holds attempt 6.

Register power with real loads (power, 0.5 mW at tt)
----------------------------------------------------

With each control loaded by its driver's gate capacitance and a wire estimate, the register of nand-set latches takes more than its budget of 110 uW at tt (make power on the synthesised netlist, OpenSTA at the typical view with the activity of rtl/sar_logic_power_tb.sv).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure and run
   * - 1
     - nand-set latches, rdy unbuffered, flat 10 fF loads
     - 81.3 uW
   * - 2
     - rdy buffered, one output gate a port, code and done in latches, real loads (28.85 fF at most)
     - 168 uW
   * - 3
     - Attempt 2 with the clear, q and pd fan-outs buffered and ack's driver (the committed register)
     - 177 uW, which takes the power row to about 0.537 mW at tt. Not yet cut.

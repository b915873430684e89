Bit cycle
=========

Each settling delay is timed from the DAC's controls. The register toggles ack with the controls of each of steps 1 to 9, and clockgen starts the delay at the later of rdy falling and ack toggling, so a register that is slow at some corner lengthens the bit cycle instead of cutting into the DAC's settling.

Handshake
---------

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - Function
   * - rdy
     - comparator
     - Rises when a decision is taken, falls when the comparator has reset
   * - ack
     - register
     - Toggles once at each of steps 1 to 9, set at odd steps and reset at even ones, through a nand gate and nand2 latch of the same depth as the slowest control of the step; cleared by smp and PD
   * - copy
     - clockgen
     - ack taken on the rising edge of rdy by a master-slave flop; set by smp and PD
   * - long
     - register
     - High while the decision-3 bit pair is clear, taken by clockgen on the rising edge of clkc
   * - done
     - register
     - Set by the tenth decision, holds clkc low; cleared by smp and PD

clockgen holds its ramp precharged while rdy is high or ack equals the copy, through one compound gate (run, the nor of rdy and the xnor of ack and the copy). The ramp therefore runs only once rdy has fallen and the register has moved. smp and PD clear ack and set the copy, so the two differ before the first decision and the ramp has run down by then. The first comparator clock is raised by the start delay alone, as in the first converter. Once it has run out and clkc has risen, the copy cannot change before the next rising edge of rdy, so the ramp cannot be precharged again during the decision, which would end clkc early.

The settling delay that follows decision k is selected by long as clkc rose for decision k. The decision-3 pair is set only after the third clkc has risen, so the delays after decisions 1 to 3 are long and those after decisions 4 to 9 are short. long settles two gates after the third rdy and is next taken a whole settling delay later.

Normal step
-----------

For each of steps 1 to 9 the sequence is as follows.

1. clkc rises, clockgen takes long, and the comparator decides.
2. rdy rises. clockgen takes ack into the copy, before the register can toggle it, since the fastest rdy-to-ack path is a nand gate and a latch.
3. The register's set gate for the decision fires, the bit-pair latch sets the controls, and ack toggles. clkc falls one gate after rdy rises.
4. The comparator resets and rdy falls. The ramp starts at the later of rdy falling and ack toggling.
5. The ramp runs out and clkc rises for the next decision.

The copy must stop following ack before ack toggles. Its hold margin is the fastest rdy-to-ack delay of the register (the fast Liberty view) less the time that the copy needs after rdy rises, and it is printed by the clockgen block bench at fast_hot.

Special cases
-------------

The cases below were worked through at gate level from rtl/sar_logic.sv and circuits/clockgen.spice, and each is shown by the bench named beside it.

.. list-table::
   :header-rows: 1

   * - Case
     - Sequence
     - Shown by
   * - First decision
     - smp and PD have cleared ack and the register and set the copy, so the ramp has run down. The first clkc comes from the start delay after smp falls. At the first rdy the copy takes 0 and ack rises, so the two differ again once rdy falls.
     - timing bench, started_by and rdy_to_ack of decision 1
   * - Tenth decision
     - rdy rises, the copy takes ack (1 after step 9), and the register raises done without toggling ack. ack equals the copy, so the ramp stays precharged, and done holds clkc low. The code latches open with the tenth gate and close as rdy falls.
     - logic bench, no toggle at the tenth; timing bench handshake_misses
   * - PD rising during a conversion
     - PD clears ack, the bit pairs and done and sets the copy asynchronously, holds smp and clkc low and stops the start delay. The ramp runs down, but clkc stays low until a new start delay follows the next falling edge of the sampling clock. The clear also drops every enable, so a set gate that is on when PD rises turns off and its latch clears.
     - logic bench with PD at random phases; pd bench
   * - CLKS rising before the tenth decision
     - smp clears the register and ack, sets the copy and drops clkc. The comparator resets and rdy falls within the 10 ns of tracking, so the next conversion starts from the cleared state. D keeps the previous code and DONE stays low.
     - logic bench with CLKS at random phases
   * - A comparator that never decides
     - rdy stays low and clkc stays high. Nothing toggles, so nothing can deadlock, and the next rising edge of CLKS ends the conversion as in the case above.
     - logic bench, lost decisions counted
   * - rdy and the clear at the same time
     - Each control latch is set over its clear. Without more, a clear while rdy is high would move the flags, open the next decisions' enables and run the register up to done, so DONE would pulse for a conversion that CLKS had cut short. Every enable is therefore dropped by the clear, the set gate that is on turns off, and the latch settles cleared.
     - logic bench with CLKS at random phases (document Model failures, section Register set over its clear while rdy is high)

A step can be lost only if ack fails to toggle or the copy takes the toggled value. The first is excluded by the register's logic and checked by the logic bench at every step. The second is the copy's hold margin above. A step can be doubled only if the ramp is precharged and run twice within one decision, which the copy prevents because it changes only on a rising edge of rdy.

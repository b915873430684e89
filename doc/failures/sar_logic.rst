sar_logic design failures
=========================

Cosim outputs above bit 31
--------------------------

The first cosim library returned wrong values on out[32] to out[48] (long, done, D and DONE, and the upper N controls). The shim that vlnggen compiles reads each output bit with ``1 << i`` on an int, which wraps for a 49-bit vector. The tt run of benches/sar_logic_cosim_tb.sp against that library gave ctrl_errors = 106 and code_first = 662 instead of 718. The rtl target now compiles a copy of the shim with a 64-bit shift, placed ahead of the installed one in sourcepath, and the same run gives ctrl_errors = 0.

Gate-level simulation of the synthesised netlist
------------------------------------------------

The kit's cell models cannot be read by Icarus while their specify blocks are present. With the blocks deleted, the flops sampled the delayed_* wires that only the timing checks drive, so the switching testbench (rtl/sar_logic_tb.sv) reported 64050 errors on the netlist. flow/icarus_cells.py ties every delayed_* wire to its pin, and the same testbench then reports switching_errors = 0 on the netlist as well as on the RTL.

Clear at time zero in the RTL
-----------------------------

The first reset testbench set pd high in its declaration, so the edge-triggered clear of the RTL never ran and the RTL reported reset_unknowns = 98, while the synthesised netlist reported 0. The testbench now drives pd high in an initial block at time zero, which the clear sees as a rise from unknown. The RTL then reports reset_unknowns = 0.

Gated clocks merged into the enable decode
------------------------------------------

The first synthesis of the gated register had a single and2 cell where ten were expected, because read_slang flattens the design while it elaborates and the gate module's keep_hierarchy was lost. abc then built the decision clocks from rdy and the counter bits in mixed gates, which can glitch when the count moves. The synthesis script now reads the sources with --keep-hierarchy, keeps each gate module through abc and flattens afterwards, and the stat of make synth lists ten and2 cells, each with rdy on one input.

Cosim library with ascending ranges
-----------------------------------

make rtl failed after the rework because Verilator stops on its ASCRANGE warning, and the register used [1:9] and [1:10] vectors. They are now declared [9:1] and [10:1], and the code bits are assigned by index.

A buffer on every control output
--------------------------------

The first netlist of the rework had 33 buffers, one on every output whose flop net kept its public name, because insbuf then saw two wires on one net. Half of the controls carried a buffer they did not need, about 0.14 ns at the slow view (make delays). Internal names are now hidden before insbuf, so only outputs that share a net are buffered, and the count fell to 15.

Gated clocks read at the rate of rdy
------------------------------------

The first register with a flag a decision, then flip-flops on the falling edge of each gated clock, read 0.369 mW in make power, more than the 0.226 mW of the counter it replaced. Each flag closes a loop through its own gate, OpenSTA cut the loops of decisions 1 and 10 at the gate, and its activity search never reached the gated clocks behind them, so 15 register clock pins took the full rate of the clock on rdy instead of their VCD activity. The power script now uses a virtual clock, so that every pin takes its activity from the VCD, and stops with an error on any register clock pin that has none. The same flip-flop design then read 0.151 mW, and the first converter's register 0.2250 mW against 0.2256 mW before.

Flip-flop flags over the power budget
-------------------------------------

At 0.151 mW the flip-flop flags missed the 0.12 mW aim. OpenSTA charged about 1.4 uW to the clock pin of every flip-flop at two edges a conversion, and about 1 uW more to each bit flop whose data pin followed q through the whole conversion. The flags are now latches without reset, cleared through the bit pairs, q reaches the bit flops only while their decision is enabled, the code register is latches, and abc uses only the smallest size of each gate. make power reads 0.117 mW.

Clock gating checks lost in the loops
-------------------------------------

With the flag latches, OpenSTA cut the loops of decisions 1 and 10 at their gates' enable arcs and inferred no clock gating check at those two gates, so the low time of rdy and the enable hold margin in make delays came from the other eight gates alone. Cutting the enable arcs of all gates removed every check, and the script stopped on an empty path. The script now cuts the enable arc of every gate itself and times each enable from its arrival, with rdy's arrival at the gates bounded over the three views.

Verilator and the latches
-------------------------

make rtl failed twice on Verilator warnings. It reported NOLATCH on the code latch while that latch assigned the output port d directly, and UNOPTFLAT on the loop from each flag through its gate. The code latch now holds an internal vector that drives d, and the loop nets are declared inside a lint_off for UNOPTFLAT.

DONE as a latch
---------------

A DONE latch written as clear-then-set was mapped to a plain latch, open on smp, pd or the tenth gated clock, whose data was the inverted clear, so data and enable moved together when smp fell. make synth-check reported 20008 switching errors. DONE stays a flip-flop on the tenth gated clock.

d0 gated by the tenth enable
----------------------------

The first code latch for d0 took q gated by the enable of decision 10, which falls as the code latches close, with a hold margin of 0.13 ns at the typical view. Gated by flag 9 instead, which OpenSTA takes to move at every falling edge of rdy, the latch hold check now in make delays gave 0.026 ns at the fast view. d0 is now gated by the decision-9 bit pair, which is steady at that edge and low in pd, and make delays gives a latch hold margin of 0.175 ns at the fast view.

Code cleared by a late tenth decision
-------------------------------------

The self-checking logic bench around the model, run with a slow comparator, found 89 conversions whose tenth decision came less than the high time of rdy (0.25 ns in that run) before CLKS rose. The rising smp cleared the bits while the code latches were still open on the tenth gated clock, so D took the new code, DONE pulsed, and D then fell to zero, where the port table holds it until the next conversion ends. The transistor benches never placed a tenth decision that close to CLKS, but a near-zero residue at slow_cold can. The code latches now close on smp as well (code_open = pd or the tenth gated clock and not smp), and make delays prints the race between smp closing the latches and smp clearing the bits at their inputs: the bits clear 0.59 ns after the latches close at the slow view and 0.22 ns after at the fast view. The logic bench then gave no failure.

ack ahead of the controls
-------------------------

The first toggle set ack through a nand2 of rdy straight into its latch, two gates from rdy, while the latest control of steps 1 and 2 is a complementary output, three gates from rdy, and those of steps 3 to 8 passed a buffer for their second port. With 10 fF loads ack led its step's controls by up to 0.33 ns at the slow view. A toggle fed from the controls' complementary outputs trailed them by up to 0.35 ns, 1.218 ns at slow, and was dropped.
The toggle is now set and reset by nand3 gates like the controls' set gates and drives ack through a copy of its set side, as each control port is driven. Step 1 sets it through two more gates, as a complementary output is set, the set gate of steps 3 to 9 carries four gate inputs against a control's three, and it takes rdy on its middle input. make delays of the working tree on 2026-12-25, real loads, gives ack after its step's latest control by at least 0.021, 0.008, 0.000 and 0.005 ns at the slow, typical, fast and 1.35 V slow views, the least at step 3. ack trails by up to 0.22 ns at steps 4, 6 and 8, where it falls three gates from rdy against the controls' two.

Set pulse on the release of the clear
-------------------------------------

A first version of ack's step-1 path had clear_n on both of its extra nand2 gates. As the clear is released the second gate sees clear_n rise one gate before its other input falls, and pulses low, which sets ack at the start of a conversion; the zero-delay simulation of make rtl-check did not finish. The second gate takes the reset gate's output instead, which is high whenever a set can pass and steady as the clear is released.

Code latches slower than DONE allows
------------------------------------

The code latches as sg13g2_dllrq_1 on one tenth gate of thirteen loads gave D 1.004 ns after rdy at the slow view, and two gates of six latches 0.703 ns, with DONE before D by 0.038 ns and the smp race lost by 0.004 ns at the fast view. The kit's dllrq_1 takes 0.40 ns from its gate at 19 fF and 0.15 ns input slew against 0.34 ns for dlhrq_1. The code, done and dready are now dlhrq_1 latches on three nor2_2 gates of rdy inverted and a block of smp and flags 9 and 10, with dready one buffer after its latch. make delays of the working tree on 2026-12-25 gives D 0.656 ns and DONE 0.717 ns after rdy at the slow view, D before DONE by 0.016 ns at least, and the latches close 0.130 ns before smp clears their inputs.

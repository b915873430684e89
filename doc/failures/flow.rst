sar_logic flow failures
=======================

Gated clocks with the sense of rdy
----------------------------------

The first SDC put a plain ``-combinational`` generated clock on the output of each clock nand.
OpenSTA warned that each had no path from its master clock (STA-1062) and gave the clocks rdy's own sense, so the bit-pair flops, which take q as rdy rises, were timed against rdy's fall.
Every q path then missed setup by 1.25 to 1.39 ns at the slow view on the synthesised netlist.
The generated clocks now carry ``-invert``, the warning is gone and the flops are timed against the rise of rdy.

Multicycle path on the wrong gated clock
----------------------------------------

The code latch of d0 takes q a cycle after the rdy that q's input delay counts from, and the first SDC gave that path two cycles by naming the tenth gated clock.
The gated clocks are numbered in the order the SDC finds the gates from rdy, which is not the order of the decisions, so the exception fell on another decision's paths and the d0 latch missed setup by 0.43 ns at the fast corner of the routed design.
The multicycle paths now run from q to the latches that q reaches, which are d0's alone.

Enable checks lost with the enable arcs
---------------------------------------

Each flag latch closes a loop through its own gate's enable pin, so the SDC disables the enable arcs, as make delays does.
OpenSTA then dropped the clock gating checks on the ten nand gates, and the enable paths were unconstrained.
Data checks from rdy's pin of each gate to its enable pin restore them, but OpenSTA gives a data check a zero-cycle relation, and the first ones missed by 1.13 to 1.32 ns at the slow corner against the rise of rdy at which the enable was launched.
``set_multicycle_path -setup 1`` moves the setup check to the next rise of rdy and ``-hold -1`` moves the hold check to the fall that the enable follows.
OpenSTA warns that the enable pins are not valid endpoints (STA-1551) and applies both exceptions all the same.

Clock trees on every gated clock
--------------------------------

The stock clock tree step built a two-level tree on each gated clock, although each drives only its flag latch and two flops.
The latency from rdy to the bit-pair flops grew to 0.70 to 0.99 ns in the flow's finish report.
flow/pre_cts.tcl now builds trees only on the nets over Liberty's fanout limit of 8 (rdy and the clock of the code latches), and the latency at the slow corner is 0.51 to 0.67 ns, early and late with the derate (flow bench run of commit 8b6560f).

Controls later than the converter benches assume
------------------------------------------------

The first SDC held the outputs to the clock to output that make delays gives the converter benches (0.718 ns for the controls and 0.819 ns for long at the slow view).
The routed design missed that by 0.72 ns, and by 0.71 ns with the smaller clock trees above.
make delays times the synthesised netlist, in which rdy drives its ten gates and q its twenty loads directly and no wire is drawn, while the routed register needs a tree on rdy, buffers on q and wires to pins around a 116 um die.
In the flow bench run of commit 8b6560f the controls follow rdy by 1.316 ns at the slow corner and 0.550 ns at the fast one (derated), against 0.718 and 0.299 ns in the converter benches.
The outputs are now held to the hard bound, the settling delay to the next comparator clock (1.499 ns at slow, 0.661 ns at fast), which they meet by 0.173 and 0.104 ns.
This is not fixed yet. The converter benches must be run with delays taken from the routed netlist before the routed register can be signed off in the converter.

Routed register over its share of the power budget
--------------------------------------------------

The synthesised register takes 126 uW at tt in make power and the routed one 183 uW with the same activity (flow bench run of commit 8b6560f).
Most of the difference is the tree on rdy and the buffers on q, and the rdy tree also takes over the charging of the gates' 30 fF from the comparator's driver.
The power row of the converter, 0.478 mW with the synthesised register, would come to about 0.535 mW with the routed one, over its limit of 0.5 mW.
This is not fixed yet.

Router held on one spacing error at the die edge
------------------------------------------------

With the stock core margin of 17.5 um the TopMetal ring lies 1 um inside the die edge, and its via stacks on Metal3 end 0.1 um from the rdy pin.
The detailed router left one Metal3 spacing error there through its stubborn-tile iterations and took 160 s and 5 minutes of CPU before it cleared it.
A core margin of 20 um keeps the ring off the pins, and routing takes 9 s.

Clear inputs timed with mixed corners
-------------------------------------

In the flow, which loads both corners, the first SDC took smp's lead over the first rdy from the fast corner (0.659 ns) and the cycle from the slow one (2.111 ns).
The gating check of pd on the code latches' clock then missed by 0.69 ns, and the repair of the flow worked on it for minutes.
The setup figures in the flow now all come from the slow corner, and the gating check has 0.44 ns of slack at slow.

Clock buffer list dropped
-------------------------

flow/pre_cts.tcl replaces the stock arguments of the tree builder, and its first version left out ``-buf_list``.
CTS_BUF_LIST was then ignored and the rdy tree was built of sg13g2_buf_4, 52 uW of the register's 223 uW at tt.
The list is now passed and the tree is built of sg13g2_buf_1. With the resizer's largest buffers and inverters set aside too, the register takes 183 uW.

Worst slack read as zero
------------------------

The first report script printed ``sta::worst_slack_cmd max``, which gave zero at both corners while report_worst_slack gave -0.43 ns of setup slack at the fast corner.
The flow bench now takes the worst endpoint of every path group from ``report_checks -format end`` and fails unless report_worst_slack agrees within 0.1 ps.

Compact floorplan short of q setup
----------------------------------

A die of 61.6 by 61.6 um with no clock tree brought the controls from 1.275 to 0.979 ns at slow and the power from 184 to 161 uW (floorplans B and C in the document sar_logic flow).
The capture clock of the bit-pair flops then comes 0.2 to 0.3 ns sooner, while q still reaches them through the resizer's buffers for its 20 loads, and q setup is missed by 5 to 18 ps at slow with the derate.
The same run loses the race of smp against the code latches, which the SDC does not constrain.
Not fixed. The compact floorplan is kept in flow/compact.mk and the default stays the 115.8 um die.

Resizer rebuilds the routed register
------------------------------------

The first run of the flow on the latch register (compact floorplan, working tree on 2026-12-25) finished in 31 s, but the resizer had added 27 sg13g2_buf_1, 3 sg13g2_buf_4 and 5 sg13g2_dlygate4sd3_1 as fan-out buffers and hold chains, and sized 14 nand2 gates up. clear_n drives 31 gate inputs, and q, q inverted and pd inverted 10 each, over Liberty's fanout limit of 8. The hold chains follow the flag latches, whose hold slack is -0.003 to -0.076 ns with the 5 % derate when the flow loads both corners (0.055 ns at the fast view without derate in make delays). flow/sar_logic_delays.tcl could not find the latch pairs in that netlist, so make build still writes the include from the synthesised netlist.
Not fixed. The fan-outs need balanced buffers in rtl/sar_logic.sv like rdy's, and the flag latches a hold margin that survives the derate, before the flow can leave the register as synthesised.

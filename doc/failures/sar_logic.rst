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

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

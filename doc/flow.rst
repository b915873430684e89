sar_logic flow
==============

The register is the latch register of rtl/sar_logic.sv: each control is set by a nand3 of rdy, its decision's enable and q into a cross-coupled nand2 latch, and each port takes its own copy of the latch's set side.
It is placed and routed by the stock OpenROAD-flow-scripts of the kit (platform ihp-sg13g2) from the netlist of ``make synth``, which the flow takes as it is (SYNTH_NETLIST_FILES), so that each gate on rdy stays the single kit cell that rtl/sar_logic.sv names.
``flow/run_flow.sh`` runs the flow in build/flow with flow/compact.mk and never writes into $FLOW_HOME.
The flow bench (``signoff sim signoff/zanvik.toml flow``, python3 -m zanvik.bench_flow) runs it afresh, then reads 6_final.odb with the flow's extracted SPEF in OpenROAD once for each Liberty corner, with that corner alone loaded, and prints the figures below.

Register
--------

rdy reaches the gates through four sg13g2_buf_2 of at most eight gate inputs each and one sg13g2_inv_1, all in rtl/sar_logic.sv, so no clock tree is built.

.. list-table::
   :header-rows: 1

   * - Net
     - Loads
   * - rdy buffer 0
     - set gates of steps 1 to 3, ack's gates of step 1 and steps 3 to 9
   * - rdy buffer 1
     - set gates of steps 4 to 7
   * - rdy buffer 2
     - set gates of steps 8 and 9, ack's reset gate, decision gates 9 and 10
   * - rdy buffer 3
     - decision gates 1 to 8
   * - rdy inverted
     - three sg13g2_nor2_2 gates of the code latches

ack is set and reset by nand3 gates into a nand latch and driven by a copy of its set side, like a control.
Step 1 sets it through two more gates, as the complementary outputs that are the latest controls of steps 1 and 2 are set.
The code, done and dready are sg13g2_dlhrq_1 latches, opened by the nor2 gates and reset by pd (the code) or by the clear (done and dready), and dready passes one buffer after its latch, so that DONE cannot rise before D.

Loads
-----

flow/sar_logic_delays.tcl loads each output with the gate width that it drives in the next block, at the input capacitance per um of the kit's sg13g2_inv_1 in the typical Liberty view (1.76 fF per um), plus an estimated 50 um of wire at the platform's 0.173 fF per um, which the routed netlist is to replace.
The widths are read from circuits/cdac.spice for the controls (both arrays take the same subcircuit) and from circuits/clockgen.spice for done and long, and ack carries the load of the most loaded control.
D and DONE carry the 10 fF of the benches' output loads and the wire.
In make delays on commit eb750d5, clockgen's ack, done and long pins drove 5.10, 0.90 and 0.60 um, and the loads were:

.. list-table::
   :header-rows: 1

   * - Output
     - Load (fF)
   * - up6 and dn6
     - 28.85
   * - up5 and dn5
     - 20.07
   * - up4 to up2, dn4 to dn2, upa1, dna1, upb1, dnb1
     - 15.68
   * - a8, a7, b8, b7
     - 11.29
   * - ack
     - 28.85
   * - d0 to d9, dready
     - 18.65
   * - done
     - 10.23
   * - long
     - 9.71

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Configuration
     - flow/compact.mk over flow/config.mk
   * - Core
     - 65 % utilisation, 3 um margin, placement density 0.75, no timing-driven placement
   * - Supply
     - Metal1 rails and TopMetal1 stripes of flow/pdn.tcl, the stripes being the supply pins
   * - Ports
     - controls, ack and long on the top edge toward the DAC and clockgen, q and rdy on the left, smp, pd, D, done and dready at the bottom (flow/io_pins.tcl), no port buffers
   * - Clock nets
     - no tree, flow/clock_split.tcl splits a clock net over 8 loads, which the register no longer has
   * - Routing
     - Metal2 to Metal5 on tracks of 0.48 by 0.42 um (flow/make_tracks.tcl), layer adjustment 0.3
   * - Cells set aside
     - sg13g2_buf_8, sg13g2_buf_16, sg13g2_inv_8, sg13g2_inv_16, beside the platform's own list
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells

The flow repairs both corners (CORNERS = slow fast) with a hold margin of 50 ps, on two threads.

Constraints
-----------

flow/sar_logic.sdc takes the comparator's timing from the timing bench on the extracted comparator in the CI run of commit 1983762.
q_lead_min_ns and settle_short_min_ns are the figures that the bench prints, and the cycle, the low phase of rdy and the first comparator clock after sampling were read from the waveforms of the same runs.
The slow values are the lesser of slow_cold and slow_hot, the fast ones those of fast_hot.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - slow
     - fast
   * - Shortest decision cycle, the period of rdy
     - 2.111
     - 0.920
   * - Shortest low phase of rdy
     - 1.302
     - 0.602
   * - q settled before rdy rises (q_lead_min_ns)
     - 0.2926
     - 0.1198
   * - Next comparator clock after rdy rises (settle_short_min_ns)
     - 1.4987
     - 0.6613
   * - First comparator clock after the sampling clock falls
     - 1.371
     - 0.659

rdy is the clock at its port.
Each decision gate and each code gate carries a combinational generated clock (gated1 to gated13, numbered in the order that the SDC finds the gates, not by decision), and rdy stops as a clock at the 21 set gates of the bit pairs and of ack, from which it goes on as data.
Every input of a gate other than rdy, the enables, q, its inverse and clear_n, must move after rdy falls and settle before it rises, as a data check from rdy's pin of that gate, and its arc is cut.
The controls, ack, long and done must settle before the next comparator clock, settle after rdy rose, and D within a cycle of rdy, or of the tenth rdy for d0, which takes q through its latch.
smp and pd settle at least the first comparator clock ahead of the first rdy, the code latches see them nine cycles later, and the outputs they clear are not timed against rdy.
Cell and net delays are derated by 5 % early and late, inputs are driven by sg13g2_buf_4 and outputs carry 29 fF, the largest control load.
The flow loads both corners in one session, so the SDC then takes the setup figures from the slow corner and the hold figure from the fast one.
The bench sets SAR_CORNER, and each corner is timed with its own figures.

Results
-------

``make delays`` and ``make power`` of ``make build`` on commit eb750d5, on the synthesised netlist with the loads above:

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - slow
     - typ
     - fast
     - slow at 1.35 V
   * - rdy to the latest control (sar_tck_dac)
     - 0.625
     - 0.397
     - 0.274
     - 0.403
   * - rdy to long
     - 0.582
     - 0.369
     - 0.255
     - 0.374
   * - rdy to DONE
     - 0.717
     - 0.453
     - 0.302
     - 0.464
   * - rdy to D
     - 0.656
     - 0.415
     - 0.276
     - 0.425
   * - rdy to ack, latest
     - 0.742
     - 0.470
     - 0.321
     - 0.484
   * - ack after its step's latest control, least
     - 0.037
     - 0.021
     - 0.006
     - 0.015
   * - ack after its step's latest control, most
     - 0.188
     - 0.111
     - 0.071
     - 0.108
   * - smp or pd to output
     - 1.582
     - 1.011
     - 0.673
     - 1.021
   * - Latch hold margin
     - 0.226
     - 0.139
     - 0.095
     - 0.141

The register takes 177 uW at tt in make power, against its budget of 110 uW (signoff/pending, zanvik:spec:power).
The include carries a fourth view, the kit's slow Liberty view at 1.35 V and 125 C, as sar_*_slowhigh, which liberty_corner = -2 selects, for the crossings outside CI.

The routed register does not yet replace these figures.
The flow bench on commit eb750d5 routes it on the compact floorplan in 3604 um² with setup and hold met at both views (hold slack 0.166 ns at the fast view) and no violation, and it then takes 230 uW at tt.
The resizer still adds buffers and size-ups for setup at the enable data checks, so ``make build`` writes build/rtl/sar_delays.inc and build/rtl/sar_power.txt from the synthesised netlist, and flow/sar_logic_delays.tcl stops on the routed netlist, where the port copies of the set sides lie behind those buffers.
The flow bench prints that its routed delays are not measured, and signoff/pending lists the item as routed_register.

Floorplans tried
----------------

The floorplans below were tried on the earlier register with flip-flops for the bit pairs, before the latch register.
Delays are those of flow/sar_logic_delays.tcl on the routed netlist with its SPEF, timed exactly as ``make delays`` times the synthesised one (no derate and 10 fF loads), and power is flow/sar_logic_power.tcl at tt.
The runs are of the merged register (code latches closed by smp), each a fresh run of the flow in build/, made with the scripts of commit 202a175.

.. list-table::
   :header-rows: 1

   * - Floorplan
     - Die (um²)
     - dac slow / fast (ns)
     - long slow / fast (ns)
     - code slow / fast (ns)
     - smp/pd slow / fast (ns)
     - Power at tt (uW)
     - Setup, hold (ns)
   * - Synthesised netlist, make delays and make power
     -
     - 0.718 / 0.299
     - 0.819 / 0.343
     - 0.983 / 0.436
     - 1.317 / 0.550
     - 125.7
     -
   * - A, flow/config.mk (115.8 um die, 20 um margin, stock grid, trees of sg13g2_buf_1)
     - 13407
     - 1.275 / 0.510
     - 1.246 / 0.499
     - 1.439 / 0.577
     - 1.257 / 0.503
     - 184.1
     - 0, 0.156
   * - B, 65 % utilisation, 3 um margin, rails and TopMetal1 stripes (flow/pdn.tcl), pins by side (flow/io_pins.tcl), no tree and one sg13g2_buf_1 on each clock net over 8 loads (flow/clock_split.tcl)
     - 3796
     - 1.099 / 0.441
     - 1.043 / 0.423
     - 1.245 / 0.504
     - 1.280 / 0.517
     - 159.7
     - -0.005, 0.148
   * - C, B without timing-driven placement (flow/compact.mk)
     - 3796
     - 0.979 / 0.388
     - 0.919 / 0.370
     - 1.365 / 0.550
     - 1.274 / 0.509
     - 160.8
     - -0.018, 0.100
   * - D, C without repair after the clock step
     - 3796
     - 0.980 / 0.389
     - 0.963 / 0.384
     - 1.389 / 0.560
     - 1.895 / 0.771
     - 160.3
     - -0.041, 0.098

No floorplan met the aim of 10 % on delays and power.
The compact ones missed q setup at the bit-pair flops at the slow corner with the derate, which the latch register no longer has, and floorplan C is now the default (``FLOW_CONFIG=config.mk bash flow/run_flow.sh`` runs floorplan A).
In A the margin is 0.027 ns at slow against 0.591 ns in the synthesised netlist.

``make routed`` runs the flow and writes build/routed/sar_delays_routed.inc and build/routed/sar_power_routed.txt in the formats of build/rtl/sar_delays.inc and build/rtl/sar_power.txt.
The flow takes 68 to 72 s of wall time, and the bench 68 s (66 s user, 16 s system).

Traps
-----

- ORFS's own finish report (6_finish.rpt) times both corners in one session and mixes their clock latencies, so the bench reads its own reports with one corner loaded.
- OpenSTA gives a data check a zero-cycle relation. The SDC moves it with ``set_multicycle_path -setup 1`` and ``-hold -1``, and OpenSTA warns that the enable pins are not valid endpoints (STA-1551) while it applies both.
- The gated clocks need ``-invert``. Without it OpenSTA warns of missing paths from rdy (STA-1062) and times the flops at the wrong edge of rdy.
- PRE_CTS_TCL replaces the tree builder's arguments through CTS_ARGS, so every CTS_* setting must be passed again there.
- The stock ring sits 1 um inside the die edge with the default core margin, and the router then fights one Metal3 spacing error beside a pin for minutes.

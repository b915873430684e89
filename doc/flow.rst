sar_logic flow
==============

The register is placed and routed by the stock OpenROAD-flow-scripts of the kit (platform ihp-sg13g2) from the netlist of ``make synth``, which the flow takes as it is (SYNTH_NETLIST_FILES), so that each gated clock stays one nand with rdy on one input.
``flow/run_flow.sh`` runs the flow in build/flow with flow/config.mk and never writes into $FLOW_HOME.
The flow bench (``signoff sim signoff/zanvik.toml flow``, python3 -m zanvik.bench_flow) runs it afresh, then reads 6_final.odb with the flow's extracted SPEF in OpenROAD once for each Liberty corner, with that corner alone loaded, and prints the figures below.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Die
     - 115.7 by 115.7 um
   * - Core
     - 75.4 by 71.8 um, 35 % utilisation at the floorplan, 42 % of cells after routing (2263 um²)
   * - Core margin
     - 20 um, holding the stock TopMetal1 and TopMetal2 ring and grid
   * - Placement density
     - 0.60
   * - Ports
     - placed by the flow's pin placer on Metal2 and Metal3, with no port buffers
   * - Routing
     - Metal2 to Metal5 on tracks of 0.48 by 0.42 um (flow/make_tracks.tcl), layer adjustment 0.3
   * - Cells set aside
     - sg13g2_buf_8, sg13g2_buf_16, sg13g2_inv_8, sg13g2_inv_16, beside the platform's own list
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells

The flow repairs both corners (CORNERS = slow fast) with a hold margin of 50 ps, on two threads.

Clocks
------

rdy is the clock at its port, and each of the ten nand outputs carries a combinational, inverted generated clock from it (gated1 to gated10, numbered in the order that the SDC finds the gates through the clock tree, not by decision).
The bit-pair flops and done take their clocks through one inverter each, the flag latches straight from the nand, and the code latches through the or with pd.
Trees are built only on nets with more loads than Liberty's fanout limit of 8, which are rdy (ten gates) and the clock of the code latches (ten latches), from sg13g2_buf_1 (flow/pre_cts.tcl).
At the slow corner rdy reaches the bit-pair flops 0.51 to 0.67 ns after its port, early and late with the derate.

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

q arrives its lead before the next rise of rdy and holds until the next comparator clock.
The code latch of d0 takes q a cycle later, at the tenth rdy, and has a two-cycle setup from q.
smp and pd settle at least the first comparator clock ahead of the first rdy, and move no sooner than 10 ns after the last.
The controls, long and done must settle before the next comparator clock, and D within a cycle of rdy, because it is read at the falling edge of DONE.
Every enable must move after rdy falls and settle before it rises again, as a data check from rdy's pin of its gate.
Cell and net delays are derated by 5 % early and late, inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.

The flow loads both corners in one session, so the SDC then takes the setup figures from the slow corner and the hold figure from the fast one.
The bench sets SAR_CORNER, and each corner is timed with its own figures.

Results
-------

Figures of ``signoff sim signoff/zanvik.toml flow`` at commit 8b6560f (the run of commit 202a175 on the merged register gives setup 0, hold 0.156 ns, 0 violations, 13407 um² and 184.09 uW):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setup_slack_ns, slow corner
     - 0
   * - hold_slack_ns, fast corner
     - 0.1717
   * - violations (router, antennas, slew, capacitance, fanout)
     - 0
   * - area_um2 (die)
     - 13383
   * - power_uw at tt
     - 182.62
   * - CPU time of the bench
     - 91 s (72.9 s user, 18.1 s system), 75 s of wall time

The setup figure is zero because the flag latches borrow time as they open, and OpenSTA gives a borrowing latch zero slack.
The borrowed time is counted on the paths behind the latches, the enable checks and the outputs.
The least slack of each kind of check, in the same run:

.. list-table::
   :header-rows: 1

   * - Check (slack, ns)
     - slow
     - fast
   * - q setup at the bit-pair flops
     - 0.260
     - 0.108
   * - q hold at the bit-pair flops
     - 0.887
     - 0.405
   * - Enables settled before rdy rises
     - 0.631
     - 0.321
   * - Enables held until rdy falls
     - 0.420
     - 0.172
   * - Latch hold
     - 0.467
     - 0.191
   * - Controls and long before the next comparator clock
     - 0.173
     - 0.104
   * - Clear recovery
     - 0.962
     - 0.486

The routed controls follow rdy by 1.316 ns at the slow corner and 0.550 ns at the fast one, against the 0.718 and 0.299 ns of ``make delays`` that the converter benches use, and the routed register takes 183 uW at tt against 126 uW in ``make power``.
Both are open, and are described in the document sar_logic flow failures.

Floorplans tried
----------------

Delays are those of flow/sar_logic_delays.tcl on the routed netlist with its SPEF, timed exactly as ``make delays`` times the synthesised one (no derate), and power is flow/sar_logic_power.tcl at tt.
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

No floorplan meets the aim of 10 % on delays and power.
The compact ones miss q setup at the bit-pair flops at the slow corner with the derate, so flow/config.mk stays the default and ``FLOW_CONFIG=compact.mk bash flow/run_flow.sh`` runs floorplan C.
In B and C the smp race of the code latches is lost (the bits clear 0.18 and 0.07 ns before the latches close at slow), which flow/sar_logic_delays.tcl stops on.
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

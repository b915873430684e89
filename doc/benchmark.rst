Benchmark
=========

The table comes from the CI run of commit 84b2e09, and the totals below from earlier runs as named: ``bash .ci/run`` on a clean clone with shared/ beside it and an empty HOME, on the 8-core session machine, with ``signoff run -j 8`` for each configuration. Each entry is the wall time of one run of one bench at one corner, from the first file the run wrote to its last, with one ngspice thread a run and eight runs sharing the machine, so it is close to, and somewhat above, the CPU time of that run. The whole CI's CPU time is the user and system time of ``bash .ci/run`` as ``/usr/bin/time`` reported it.

The CI run of commit c85115f, with the model, flow and logic benches and their faults, took 346 CPU-minutes (20,683 s of user and 91 s of system time) and 57.9 minutes of wall time, against the 150 CPU-minutes that it is held to. The CI run of commit e28f53f, whose model reads the DAC's delay apart from its time constant, took 312 CPU-minutes (18,641 s of user and 78 s of system time) and 49.7 minutes of wall time, so the budget is still missed by about a factor of two. The CI run of commit 84b2e09, the first with the handshake clockgen and the register of nand-set latches, shared the machine with up to nine other single-thread runs (the crossings, the raised-delay bench and parts of pytest) during its first half hour, so its bench times in the table are somewhat above their CPU time. Its whole CPU time was not yet reported when this was written, and pytest now takes about 20 minutes of it, most of it in the flow script's tests, each of which runs the three OpenSTA sessions of flow/sar_logic_delays.tcl.

.. include:: benchmark_table.rst

The table is written by ``python3 -m zanvik.benchmark`` from the CI run's spec folders of zanvik and comparator. The stress bench's columns are its runs at both supply ends of each corner. The faults' reruns (the sine bench at tt for swapped_step3, and the layout rule check for tie_without_implant) are not in the table.

The whole CI run took 263 CPU-minutes (15,734 s of user and 55 s of system time) and 43.5 minutes of wall time on 8 cores, against the 150 CPU-minutes that it is held to. On a two-core machine that is about 2.2 hours, over CI's 120 minutes, so the budget is missed. The largest parts are the 64 offset samples (about two minutes each against the 40 s aim, about half of the whole), the dc bench (about 12 minutes a corner) and the sine bench (17 conversions a corner, about 45 s a conversion against the 20 s aim). pytest passed 105 tests in the same run. A second whole CI run, on commit 1983762 (which changes only documents and comments), printed the same figures with the same four repeated offset runs, and took 343 CPU-minutes (20,504 s of user and 74 s of system time) and 58.8 minutes of wall time. Each of its runs took 30 to 40 % longer for the same work, so the CPU time of the same CI varies by that much on the session machine.

Attempts so far:

#. The trim searches run two codes a run instead of one (seven runs down to two), codes after the first are bisected from their neighbour's offset in 5 steps instead of 12, and the offset cycle was cut from 6 to 4 ns. CI run of ec1a7c1: 302 CPU-minutes.
#. The compact comparator drawing cut its wiring from 420 to 307 fF. CI run of d2e0566: 263 CPU-minutes, although the offset decks now use Gear integration, about 25 % dearer than the trapezoidal method, because the trapezoidal runs stopped on their time step (document Testbench failures, section Offset runs stopped on a time step).
#. The profile of one conversion below found the largest lever in ngspice's trtol, which moves codes at the slow corners, so no solver setting was kept.
#. In the offset decks a code next to the previous one started from the previous code's offset moved by the nominal trim step of 1.5 mV, and was bisected in three moves from 0.375 mV instead of five from 1.5 mV, with the same 0.094 mV resolution. The 32-code run of the comparator alone at tt (``signoff sim signoff/comparator.toml offset --corner tt``, one run on a quiet machine) took 110 s of CPU on commit c584325 and 68 s on commit 625b58b, with offsets within one grid step. In the CI run of commit 84fe05e, 20 of the 64 offset runs at slow_cold and slow_hot, and the comparator alone at slow_cold, stopped at the end of the 0.66 mV reach (code 8 at slow_cold sample 1 lay more than 0.66 mV from its prediction, so the step across the carry from code 7 to 8 is under 0.84 mV there), and the change was reverted. Steps of 1.03 to 1.78 mV were read in the runs that finished, so a prediction needs a reach of at least 1.4 mV, which four moves from 0.75 mV would give.

The next steps are fewer bisection cycles a code in the offset bench, by starting each code from its neighbour's offset plus the nominal trim step (the 64 samples of the CI run have steps of 1.59 to 1.78 mV, so three halving moves from 0.375 mV would keep the 0.094 mV resolution, about a third less simulated time), and fewer driver transistors in the capacitor arrays, which hold most of the device evaluations of a conversion.

Benches of the model, the logic and the flow
--------------------------------------------

The model bench runs only at slow_hot. In the hand run of ``signoff sim signoff/zanvik.toml model --corner slow_hot`` on commit 532fd04 it took 210 s of CPU: the trim search 21 s, the capacitance runs 9 s, the offset at the corner 7 s, the .noise estimate 3 s, the bootstrap's tracking runs 22 s, the two-conversion timing run 100 s and the model's tone, 0 dBFS tone and ramp in Icarus about 45 s. The dc bench's model agreement adds its own block runs at every corner, about 40 s of CPU (``signoff sim`` dc at slow_cold on commit 8569f23: capacitance 11 s, offset 7 s, noise 3 s, tracking 20 s), and takes its loop timing from the bench's own conversions. The logic bench runs the reset test and 1600 periods of the logic bench in under 2 s. The flow bench places and routes the register and times it in about 82 s of CPU (66 s user and 16 s system, ``signoff sim`` flow on commit 202a175). The model fault short_unit_a7 reruns the model bench, and the logic fault long_from_flag the logic bench.

Simulation time of one conversion
---------------------------------

The figures below come from hand runs (named in the tables) of the sine decks that ``signoff sim`` wrote at commit f3d8dc4, each run with ``ngspice -b`` on one thread, on the shared session machine with other workers' simulations beside it. Each figure is the user CPU time of the ngspice process. A full deck runs 17 periods of 40 ns, the warm-up conversion and the 16 that the bench reads, so its time divided by 17 is the cost of one conversion. Short runs stop at 121 ns (three periods, the first with the operating point).

At tt the deck as committed takes 785 s, or 46.2 s a conversion (run speed-base-tt). ``rusage all`` gives 82 % of the analysis in device loading, 12 % in factoring and 2 % each in solving and in the truncation-error check. It took 44,894 time points, 26.5 % of them rejected, at 3.46 Newton iterations a point. About three quarters of the accepted points fall in the first 18 ns after sampling, while the comparator and the arrays switch, at a mean step of 12 ps (speed-s-base). The idle end of each conversion and the tracking phase take steps of 45 and 90 ps. ngspice-45 names no node that limits the step unless a run stops, so the limiting nodes were not found.

The largest lever found is in ngspice. A deck that holds XSPICE devices (the register's d_cosim and bridges) has trtol lowered from 7 to 1 (log line "Reducing trtol to 1 for xspice 'A' devices"), which makes the truncation-error bound seven times tighter than in a deck of transistors alone. ``set xtrtol=N`` before ``run`` sets it instead. With ``xtrtol=7`` the tt deck took 23,040 time points, 18.4 % of them rejected, and 85,251 Newton iterations against 155,243, so most rejections at trtol=1 come from the truncation-error check.

.. list-table:: Short runs at tt (121 ns)
   :header-rows: 1

   * - Change to the deck
     - Run
     - CPU (s)
     - Codes of the three conversions
   * - none
     - speed-s-base
     - 160
     - 943 230 612
   * - xtrtol=7
     - speed-s-xtr7
     - 112 to 117
     - same
   * - xtrtol=7, tmax 250 ps
     - speed-s-tmax
     - 85
     - same
   * - xtrtol=7, tmax 1 ns
     - speed-s-tmax1n
     - 74
     - same
   * - xtrtol=7, trapezoidal
     - speed-s-trap
     - 75
     - same
   * - xtrtol=7, trapezoidal, tmax 250 ps
     - speed-s-traptmax
     - 46
     - same
   * - xtrtol=7, chgtol=1e-13
     - speed-s-chg
     - 77
     - warm-up 944 instead of 943
   * - KLU
     - speed-s-klu
     - 
     - operating point failed ('timestep too small')

.. list-table:: Full runs (17 periods)
   :header-rows: 1

   * - Change to the deck
     - Run
     - Corner
     - CPU (s)
     - s a conversion
     - Result against the deck as committed
   * - none
     - speed-base-tt
     - tt
     - 785
     - 46.2
     - fit error 0.453 LSB
   * - none
     - speed-base-sc
     - slow_cold
     - 817 and 779
     - 48.0 and 45.8
     - 2 of 17 DONE pulses in their period, fit error 635.5 LSB
   * - xtrtol=7
     - speed-x7-tt
     - tt
     - 467
     - 27.5
     - the same 17 codes
   * - xtrtol=7
     - speed-x7-sc
     - slow_cold
     - 341
     - 20.1
     - 4 of the 16 codes differ, fit error 835.5 LSB, the same 2 DONE pulses
   * - none
     - speed-base-sh
     - slow_hot
     - 808
     - 47.5
     - fit error 0.345 LSB
   * - xtrtol=7
     - speed-x7-sh
     - slow_hot
     - 324
     - 19.0
     - 3 of 16 codes one apart (228, 608 and 233 became 229, 609 and 232), fit error 0.704 LSB
   * - xtrtol=7
     - speed-x7-fh
     - fast_hot
     - 349
     - 20.5
     - fit error 0.657 LSB, every DONE pulse in its period (no run of the deck as committed)
   * - xtrtol=7, trapezoidal, tmax 250 ps
     - speed-t-tt
     - tt
     - 236
     - 13.9
     - 3 of 16 codes one higher (934, 794 and 1010 became 935, 795 and 1011), fit error 0.785 LSB
   * - tmax 250 ps
     - speed-t250-tt
     - tt
     - 818
     - 48.1
     - the same 17 codes, 144,467 Newton iterations against 155,243
   * - xtrtol=7, tmax 250 ps
     - speed-x250-tt
     - tt
     - 
     - 
     - stopped on 'timestep too small' at 183.6 ns
   * - xtrtol=7, tmax 1 ns
     - speed-g-tt
     - tt
     - 
     - 
     - stopped on 'timestep too small' at 145.5 ns

At slow_cold the conversions end when CLKS rises, so the codes follow the time of the last decision. The comparator's decisions (its q at each rise of rdy) were saved for the first three periods at slow_cold and compared with a run at reltol=1e-4 (speed-s-ref4). Every run made the same 29 decisions. The deck as committed lies within 0.03 ns of the reference at the last decision of each conversion, apart from one slow decision of the first (0.18 ns). A larger trtol delays every decision a little, and the delay adds up over a conversion.

.. list-table:: Last decision of the second and third conversions at slow_cold (ns after sampling)
   :header-rows: 1

   * - Deck
     - Run
     - CPU, 3 periods (s)
     - Newton iterations, 3 periods
     - Second
     - Third
   * - reltol=1e-4
     - speed-s-ref4
     - 286
     - 53,855
     - 30.628
     - 27.558
   * - as committed
     - speed-s-bsc
     - 140
     - 27,572
     - 30.645
     - 27.592
   * - tmax 250 ps
     - speed-s-t250
     - 171
     - 27,106
     - 30.641
     - 27.580
   * - xtrtol=2
     - speed-s-x2
     - 120
     - 21,825
     - 30.703
     - 27.641
   * - xtrtol=3
     - speed-s-x3
     - 104
     - 18,679
     - 30.755
     - 27.714
   * - xtrtol=7
     - speed-x7-sc
     - 
     - 
     - 30.975
     - 27.901

The CPU time of a run on the shared machine varies by up to about 20 % for the same work (speed-s-t250 took 171 s for 2 % fewer Newton iterations than speed-s-bsc), so a gain under 20 % is judged by the iteration count.

No change was kept. ``xtrtol=7`` saves 40 % at tt with the same codes, but it moves three codes at slow_hot and doubles the fit error there, and at slow_cold it makes the conversions up to 0.35 ns (1.2 %) slower than the reference. That moves codes of a bench whose slow_cold figure hangs on the last decision against CLKS, so it loosens what the bench measures there. ``xtrtol=2`` still moves the third code at slow_cold, and the trapezoidal method moves codes at tt. A tmax of 250 ps alone keeps the codes and the decisions but saves only 7 % of the iterations at tt and 2 % at slow_cold, within the machine's spread of CPU time, and with ``xtrtol=7`` a tmax above the print step stopped the tt run. The deck already saves only the twelve vectors that the bench reads, so fewer saves and ``.option interp`` were not tried. The sharp edges in the deck are the sampling clock's 100 ps ramps (four breakpoints a period) and the register bridges' 80 ps edges, which belong to the register's model in circuits/sar_logic.spice and were left alone. In the schematics every transistor is already one device with its fingers in ng, and the parallel devices of the extracted comparator come from signoff's extraction, so no merging is open to the benches. Device loading stays the largest part, so fewer transistors in the DAC drivers remain the next step.

Benchmark
=========

The figures come from the CI run of commit ec1a7c1: ``bash .ci/run`` on a clean clone with shared/ beside it and an empty HOME, on the 8-core session machine, with ``signoff run -j 8`` for each configuration. Each entry is the wall time of one run of one bench at one corner, from the first file the run wrote to its last, with one ngspice thread a run and eight runs sharing the machine, so it is close to, and somewhat above, the CPU time of that run. The whole CI's CPU time is the user and system time of ``bash .ci/run`` as ``/usr/bin/time`` reported it.

.. include:: benchmark_table.rst

The table is written by ``python3 -m zanvik.benchmark`` from the CI run's spec folders of zanvik and comparator. The stress bench's columns are its runs at both supply ends of each corner. The faults' reruns (the sine bench at tt for swapped_step3, and the layout rule check for tie_without_implant) are not in the table.

The whole CI run took 302 CPU-minutes (18,050 s of user and 59 s of system time) and 52.9 minutes of wall time on 8 cores, against the 150 CPU-minutes that it is held to; on a two-core machine that is about 2.5 hours, over CI's 120 minutes. The sum of the run times in the table is 289 minutes. In its last part hand runs and a ``signoff sim`` of the offset bench shared the machine, so the later runs are somewhat inflated. The run stopped after signoff, so pytest did not run in it; pytest was run on its own (99 passed). The largest parts are the 64 offset samples (about 115 s each, 2 minutes a sample against the 40 s aim), the sine bench (17 conversions, about 45 s a conversion in this run against the 20 s aim) and the dc bench (about 15 minutes a corner). Attempts so far: the trim searches run two codes a run instead of one (seven runs down to two), codes after the first are bisected from their neighbour's offset in 5 steps instead of 12, the offset cycle was cut from 6 to 4 ns, and a sine run with a 0.2 ns maximum step instead of a 50 ps print step gave the same 16 codes in 3 % less time, so it was not kept. A profile of two conversions at tt (``rusage all`` on the timing deck) gave 90 % of the time in device evaluation, with about 650 PSP transistors, 500 of them in the two capacitor arrays and their drivers; fewer driver transistors a control is the next step.

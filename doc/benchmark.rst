Benchmark
=========

CPU time was read once from the whole run ``signoff run -j 8 signoff/zanvik.toml`` of the first complete configuration, on the 8-core session machine with eight runs sharing it. Each figure is the wall time of one run of one bench at one corner, from its netlist being written to its last file, with one ngspice thread a run, so it is close to the CPU time of that run. The spec check of that run took 2219 s, and the one planted fault reran the typical sine bench after it.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - slow_cold (s)
     - slow_hot (s)
     - fast_hot (s)
   * - sine (17 conversions)
     - 642
     - 642
     - 674
     - 629
   * - timing (4 conversions)
     - 156
     - 145
     - 192
     - 156
   * - pd (10 conversions)
     - 320
     - 330
     - 317
     - 334
   * - power (4 conversions)
     - 166
     -
     -
     -
   * - pdcurrent (7 periods in power-down)
     -
     -
     -
     - 125
   * - offset, mean of 16 samples (maximum)
     - 168 (177)
     - 180 (191)
     - 168 (179)
     - 237 (598)
   * - trim_planted
     -
     - 78
     -
     - 85

One conversion of the whole converter at tt costs about 38 s, from the sine bench. The dc bench of that run stopped early on a bench fault and is not in the table; it runs a trim search and 19 conversions, about 13 minutes a corner (a tt run alone with ``signoff sim``). The whole CI run (`bash .ci/run` on a clean clone with an empty HOME, 8 cores, `signoff run -j 8`) took 2945 s of wall time: 2384 s for the spec check, 547 s for the planted fault, and the rest for building the register and pytest.

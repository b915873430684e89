Real-number model
=================

The model in model/ is the converter as its charge and timing equations, in SystemVerilog for Icarus, around the register of rtl/sar_logic.sv itself. It carries the figures that need records too long for the transistors: SNDR, SFDR, and DNL and INL from a code density histogram. Each analog block is one short module.

.. list-table::
   :header-rows: 1

   * - Module
     - Equation
   * - bootstrap
     - The plate tracks the input while smp is high and holds vin(t_s - tau(v)) + pedestal + gain (v - vcm) when smp falls, with tau(v) = tau0 + tau1 v + tau2 v². A negative tau, an opening after CLKS falls, is read up to 200 ps after the edge.
   * - cdac
     - v_top = v_sampled + (Q - Q_s) / C_top, with Q the sum of each group's capacitance times its bottom-plate level (VSS, VCM or VREF from the register's controls) and the trim arrays' charge once trimen rises. The bottom plates follow the register's controls t_dac later (the register's delay and the drivers), and the plate difference then approaches its new value with the time constant dac_tau.
   * - comparator
     - q = sign(v_p - v_n + offset + noise), decided comp_t1mv + comp_tau ln(1 mV / abs(v)) after the comparator clock rises. The noise is a seeded Gaussian sequence, one draw a decision.
   * - clockgen
     - The first comparator clock follows smp falling by t_start, the clock falls t_clkc_fall after rdy, rdy falls t_reset later, and the next clock rises t_settle_long or t_settle_short after rdy falls, as long_settle reads at that edge. The loop stops on done, and CLKS rising ends any conversion.
   * - zanvik_model
     - Both sides, the comparator, clockgen and sar_logic, with D and DONE at the ports t_done after the tenth decision.

A conversion whose tenth decision comes after CLKS rises loses its code in the model exactly as in the transistors, because the same register sees the same order of edges.

Parameters
----------

The parameters are written to a plain parameter file (one name and value a line, SI units), which the model reads strictly: a missing, unknown, repeated or unparsed name stops it. The model bench (zanvik/bench_model.py) and the dc bench make them at their own corner from block simulations of the kit's devices in the same command bench:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block simulation
   * - Group, fixed and trim capacitances
     - AC runs of one cdac and one comparator, switched between runs, and of the rest of each top plate over the input range. The capacitance between the two top plates is counted twice in each side's fixed capacitance, because the plates move in opposite directions.
   * - tau0 to tau2, pedestal and its gain
     - A short transient of both bootstraps under the converter's clock edges, with the arrays as their measured capacitance, at three input levels, each held and ramped.
   * - Comparator offset
     - The production trim search at 1.2 V and 27 C, then the offset deck at the corner at the code found, less the trim arrays' own shift.
   * - Comparator noise
     - The .noise estimate of the comparator's input pair (benches/comparator_noise.sp). It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
   * - Loop delays, the decision fit, t_dac and dac_tau, VREF and VCM
     - The waveforms of a short converter run (the model bench) or of the dc bench's own conversions. For every move of at least 10 mV, the times at which the plate difference covers half and 90 % of it after rdy rises give dac_tau as their gap over ln 5 and t_dac as the half time less dac_tau ln 2, and the medians are taken.

The logic bench uses model/nominal.params and model/slow.params, design values with the reason for each, because no corner bears on the register's function. The slow file makes the comparator slow enough that CLKS ends many conversions before the tenth decision.

Agreement with the transistors
------------------------------

The dc bench runs the model with its noise off on its own 16 inputs and trim code, and prints model_error_lsb, the largest difference between the model's code and the transistors'. With the DAC's delay and time constant read apart, every code agrees at tt, slow_cold and slow_hot, and one code differs by 1 LSB at fast_hot (``signoff sim`` dc at every corner on commit 0c06ae7). The attempts behind this are in the document Attempts at missed limits, section Model agreement.

In the dc runs of the CI run of commit e28f53f, the model's DAC has 6.7 (fast_hot) to 9.9 (slow_cold) time constants after its delay before the next comparator clock of a short step, so every move has settled when the comparator decides. It leaves out the slow tail of the groups held at VCM and the ringing of VREF on its bond wire, which the timing bench of the same run prints as the top-plate residue (-0.45 LSB at tt and slow_cold, -0.39 LSB at slow_hot and +0.98 LSB at fast_hot), and its capacitors are exactly binary. Its DNL and INL are therefore those of its capacitance ratios and noise alone, and are optimistic against silicon.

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
     - v_top = v_sampled + (Q - Q_s) / C_top, with Q the sum of each group's capacitance times its bottom-plate level (VSS, VCM or VREF from the register's controls) and the trim arrays' charge once trimen rises. The bottom plates follow the controls t_dac later (the drivers), and the plate difference then approaches its new value with the time constant dac_tau.
   * - comparator
     - q = sign(v_p - v_n + offset + noise), decided comp_t1mv + comp_tau ln(1 mV / abs(v)) after the comparator clock rises. The noise is a seeded Gaussian sequence, one draw a decision.
   * - clockgen
     - The first comparator clock follows smp falling by t_start, and the clock falls t_clkc_fall after rdy rises. When rdy rises, clockgen copies ack, and the next clock rises t_settle_long or t_settle_short after the later of rdy falling and ack moving away from the copy. long_settle, taken as the clock rises, selects the delay after that decision. smp and pd clear the copy, the loop stops on done, and CLKS rising ends any conversion.
   * - zanvik_model
     - Both sides, the comparator, clockgen and sar_logic. The register's controls, ack and long_settle arrive t_ack after its inputs move, and D and DONE reach the ports t_done after the tenth decision.

The register toggles ack once at each of steps 1 to 9 and not at the tenth decision, so the clock after the tenth never rises and the loop stops by itself. Because the model's clockgen waits for ack, a register or a t_ack that is slow lengthens the bit cycle in the model as in the transistors, rather than shortening the DAC's settling. A conversion whose tenth decision comes after CLKS rises loses its code in the model exactly as in the transistors, because the same register sees the same order of edges.

The model refuses a t_ack of zero or less, because clockgen takes its copy as rdy rises and ack must move strictly later.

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
     - The .noise analysis of benches/comparator_noise.sp on the comparator subcircuit of the bench's own netlist, the extracted one where the comparator is drawn, at the corner. The comparator is biased as in a conversion, with its inputs at VCM, trimen high and the trim code of the search. Its clock is held high and its integrating nodes are held near VDD by noiseless resistors, because the latch has no stable small-signal point while it integrates. The input-referred density is integrated up to the noise bandwidth of an integrator as long as the integration time, which a transient of a second copy gives. It is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
   * - Loop delays, the decision fit, t_ack, t_dac and dac_tau, VREF and VCM
     - The waveforms of a short converter run (the model bench) or of the dc bench's own conversions, with ack saved. Each of steps 1 to 9 must move ack once between rdy rising and the next comparator clock, and the tenth decision must leave it alone, or the extraction stops. t_ack is the mean time from rdy rising to ack. The settling delays run from the later of rdy falling and ack moving to the next clock, long after decisions 1 to 3 and short after decisions 4 to 9. For every move of at least 10 mV, the times at which the plate difference covers half and 90 % of it give dac_tau as their gap over ln 5 and t_dac as the half time less dac_tau ln 2, counted from ack, which moves with the controls of its step. The medians are taken.

At slow_hot the noise deck gives 317.5 uV rms on the extracted comparator of the converter's netlist, with an integration time of 0.134 ns, in the model bench (``signoff sim`` model at slow_hot on the working tree before commit), and 332.6 uV on the schematic, with 0.103 ns (the block bench noise on the same tree). The former deck's typed copy of the tail and input pair gave 314.9 uV on the extracted netlist's integration time, with a 6 um tail where the comparator has 12 um, and 297.0 uV with the tail corrected, so the comparator's other devices add their own part.

Logic bench
-----------

The logic bench (model/logic_tb.sv, make logic-test) runs the model around the register's RTL with its noise off, with random inputs, idle gaps and periods cut short on CLKS, and with PD rising and falling at random phases, all from fixed seeds. At every comparator clock it checks the following.

.. list-table::
   :header-rows: 1

   * - Check
     - Expected
   * - long_settle as the clock rises
     - High at the clocks of decisions 1 to 3, low from decision 4 on
   * - ack as the clock rises
     - Moved once since the last rdy rise, high after odd steps and low after even ones, low at the first clock
   * - Start delay
     - t_start after smp falls
   * - Settling delay
     - t_settle_long after decisions 1 to 3 and t_settle_short after decisions 4 to 9, from the later of rdy falling and ack moving
   * - Controls
     - Those of the step table for the expected code's decisions so far

After the tenth decision, ack must not move before the conversion ends, and the code must equal the expected code, which is found by successive approximation on the charge equation. A decision closer to zero than the settling left by earlier moves may go either way, and the check then follows the code under test. The register's long may move only as rdy rises or while the register is cleared. D, DONE, lost conversions and PD are checked at the ports as before.

The bench uses model/nominal.params and model/slow.params, design values with the reason for each, because no corner bears on the register's function. In the nominal file ack moves after rdy has fallen, so each delay runs from ack. The slow file makes the comparator slow enough that CLKS ends many conversions before the tenth decision, and its ack moves while rdy is still high, so each delay runs from rdy falling. The bench prints failures, checked codes, lost conversions and the number of conversions cleared while rdy was high.

Agreement with the transistors
------------------------------

The dc bench runs the model with its noise off on its own 16 inputs and trim code, and prints model_error_lsb, the largest difference between the model's code and the transistors'. With the DAC's delay and time constant read apart, every code agrees at tt, slow_cold and slow_hot, and one code differs by 1 LSB at fast_hot (``signoff sim`` dc at every corner on commit 0c06ae7). The attempts behind this are in the document Attempts at missed limits, section Model agreement.

In the dc runs of the CI run of commit e28f53f, the model's DAC has 6.7 (fast_hot) to 9.9 (slow_cold) time constants after its delay before the next comparator clock of a short step, so every move has settled when the comparator decides. It leaves out the slow tail of the groups held at VCM and the ringing of VREF on its bond wire, which the timing bench of the same run prints as the top-plate residue (-0.45 LSB at tt and slow_cold, -0.39 LSB at slow_hot and +0.98 LSB at fast_hot), and its capacitors are exactly binary. Its DNL and INL are therefore those of its capacitance ratios and noise alone, and are optimistic against silicon.

Model design failures
=====================

Settling read through the comparator's kickback
-----------------------------------------------

The model first started each DAC move when rdy rose and took its time constant from the plate difference left at the next comparator clock, against its value at the next decision. That later value carries the comparator's kickback, so the time constant came out at 0.22 ns at fast_hot, several times the transistors' own. At fast_hot the model then read the fifth decision of the +0.3 V input 1.1 LSB short of its settled value and converted it to 671, against 673 on the transistors (``signoff sim`` dc at fast_hot on commit a9a3874).

On the transistors a move waits for the register and the drivers (0.52 ns at fast_hot, 1.19 ns at the slow corners) and then settles with 0.03 to 0.04 ns. The model now delays its controls by t_dac and settles with dac_tau after that, both read from the times at which the plate difference covers half and 90 % of each move, which the kickback does not reach. The model agrees within 1 LSB at every corner since (document Attempts at missed limits, section Model agreement).

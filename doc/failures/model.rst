Model design failures
=====================

Settling read through the comparator's kickback
-----------------------------------------------

The model first started each DAC move when rdy rose and took its time constant from the plate difference left at the next comparator clock, against its value at the next decision. That later value carries the comparator's kickback, so the time constant came out at 0.22 ns at fast_hot, several times the transistors' own. At fast_hot the model then read the fifth decision of the +0.3 V input 1.1 LSB short of its settled value and converted it to 671, against 673 on the transistors (``signoff sim`` dc at fast_hot on commit a9a3874).

On the transistors a move waits for the register and the drivers (0.52 ns at fast_hot, 1.19 ns at the slow corners) and then settles with 0.03 to 0.04 ns. The model now delays its controls by t_dac and settles with dac_tau after that, both read from the times at which the plate difference covers half and 90 % of each move, which the kickback does not reach. The model agrees within 1 LSB at every corner since (document Attempts at missed limits, section Model agreement).

Register set over its clear while rdy is high
---------------------------------------------

With the handshake register, the logic bench failed only in conversions that smp or pd ended while rdy was high: 75 failures in the nominal run and 57 in the slow run of make logic-test on the working tree before commit, all within 45 ns of the 6 and 5 such clears. Each control and ack is a nand2 latch whose set wins over its clear, and the nand3 set gates stay open while rdy is high. The clear moves every flag whose gate is off, the enables move with them, and decisions are taken again under the clear while rdy stays high, in the zero-delay RTL as far as the tenth. The done latch then pulsed, so the lost conversion gave a DONE, and the bench also compared its controls and code as those of a finished conversion. Once rdy fell the register was clear again.

A copy of the register with rdy held off every set, strobe and toggle gate while smp or pd is high gave no failure in either run, with the same 6 and 5 clears, but it puts one more gate on rdy's way to the controls. The register instead drops every enable with the clear, which keeps the path from rdy to the controls as it was. make logic-test then gives 0 failures in 1427 checked conversions (working tree of commit 9e36b77).

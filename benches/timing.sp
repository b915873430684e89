zanvik timing, three inputs a quarter LSB from a code edge

* a quarter LSB above the edges of codes 512, 682 and 341; the last two alternate their
* bits, so the comparator's output latch flips at every decision
.param lsb={2/1024} trim=16
* a longer hold than the product's 30 ns, so that a slow conversion is timed rather than cut
.param period=50n
.param vin1={0.25*lsb} vin2={(170+0.25)*lsb} vin3={(-171+0.25)*lsb}

vinp inp_src 0 pwl(0 {vcm+vin1/2} 62n {vcm+vin1/2} 63n {vcm+vin2/2} 112n {vcm+vin2/2} 113n {vcm+vin3/2})
vinn inn_src 0 pwl(0 {vcm-vin1/2} 62n {vcm-vin1/2} 63n {vcm-vin2/2} 112n {vcm-vin2/2} 113n {vcm-vin3/2})
vpd pd_src 0 0
.include benches/harness.inc

.tran 20p 201n
.save v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.smp) v(xdut.clkc) v(xdut.rdy) v(vdd) v(vcm) v(xdut.xdacp.bot_a6) v(xdut.xdacp.bot_b6) v(xdut.xdacp.bot_a5) v(xdut.xdacp.bot_b5) v(xdut.xdacp.bot_a4) v(xdut.xdacp.bot_b4) v(xdut.xdacp.bot_a3) v(xdut.xdacp.bot_b3) v(xdut.xdacp.bot_a2) v(xdut.xdacp.bot_b2) v(xdut.xdacp.bot_a1) v(xdut.xdacp.bot_b1) v(xdut.xdacn.bot_a6) v(xdut.xdacn.bot_b6) v(xdut.xdacn.bot_a5) v(xdut.xdacn.bot_b5) v(xdut.xdacn.bot_a4) v(xdut.xdacn.bot_b4) v(xdut.xdacn.bot_a3) v(xdut.xdacn.bot_b3) v(xdut.xdacn.bot_a2) v(xdut.xdacn.bot_b2) v(xdut.xdacn.bot_a1) v(xdut.xdacn.bot_b1)

.control
run
linearize
wrdata timing_wave.txt v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.smp) v(xdut.clkc) v(xdut.rdy) v(vdd) v(vcm) v(xdut.xdacp.bot_a6) v(xdut.xdacp.bot_b6) v(xdut.xdacp.bot_a5) v(xdut.xdacp.bot_b5) v(xdut.xdacp.bot_a4) v(xdut.xdacp.bot_b4) v(xdut.xdacp.bot_a3) v(xdut.xdacp.bot_b3) v(xdut.xdacp.bot_a2) v(xdut.xdacp.bot_b2) v(xdut.xdacp.bot_a1) v(xdut.xdacp.bot_b1) v(xdut.xdacn.bot_a6) v(xdut.xdacn.bot_b6) v(xdut.xdacn.bot_a5) v(xdut.xdacn.bot_b5) v(xdut.xdacn.bot_a4) v(xdut.xdacn.bot_b4) v(xdut.xdacn.bot_a3) v(xdut.xdacn.bot_b3) v(xdut.xdacn.bot_a2) v(xdut.xdacn.bot_b2) v(xdut.xdacn.bot_a1) v(xdut.xdacn.bot_b1)
.endc
.end

zanvik timing, inputs a quarter LSB from a code edge, and the trim injection at codes 0 and 31

* a quarter LSB above the edges of codes 512, 682 and 341 at code 16; the last two alternate their
* bits, so the comparator's output latch flips at every decision. The last two conversions
* take mid-scale at codes 0 and 31, where the trim injection is largest.
.param lsb={2/1024}
* a longer hold than the product's 30 ns, so that a slow conversion is timed rather than cut
.param period=50n
.param vin1={0.25*lsb} vin2={(170+0.25)*lsb} vin3={(-171+0.25)*lsb}

vinp inp_src 0 pwl(0 {vcm+vin1/2} 62n {vcm+vin1/2} 63n {vcm+vin2/2} 112n {vcm+vin2/2} 113n {vcm+vin3/2} 162n {vcm+vin3/2} 163n {vcm})
vinn inn_src 0 pwl(0 {vcm-vin1/2} 62n {vcm-vin1/2} 63n {vcm-vin2/2} 112n {vcm-vin2/2} 113n {vcm-vin3/2} 162n {vcm-vin3/2} 163n {vcm})
vpd pd_src 0 0
.include benches/harness.inc

* trim code 16, then 0 from 202 ns and 31 from 252 ns, each changed while tracking
vtrim4 t4_src 0 pwl(0 {vdd} 202n {vdd} 202.1n 0 252n 0 252.1n {vdd})
vtrim3 t3_src 0 pwl(0 0 252n 0 252.1n {vdd})
vtrim2 t2_src 0 pwl(0 0 252n 0 252.1n {vdd})
vtrim1 t1_src 0 pwl(0 0 252n 0 252.1n {vdd})
vtrim0 t0_src 0 pwl(0 0 252n 0 252.1n {vdd})
rtrim4 t4_src trim4 100
rtrim3 t3_src trim3 100
rtrim2 t2_src trim2 100
rtrim1 t1_src trim1 100
rtrim0 t0_src trim0 100

.tran 20p 301n
.save v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.smp) v(xdut.clkc) v(xdut.rdy) v(xdut.q) v(vdd) v(vcm) v(vref)
+ v(xdut.xdacp.bot_a8) v(xdut.xdacp.bot_a7) v(xdut.xdacp.bot_b8) v(xdut.xdacp.bot_b7) v(xdut.xdacp.bot_a6) v(xdut.xdacp.bot_b6) v(xdut.xdacp.bot_a5) v(xdut.xdacp.bot_b5) v(xdut.xdacp.bot_a4) v(xdut.xdacp.bot_b4) v(xdut.xdacp.bot_a3) v(xdut.xdacp.bot_b3) v(xdut.xdacp.bot_a2) v(xdut.xdacp.bot_b2) v(xdut.xdacp.bot_a1) v(xdut.xdacp.bot_b1)
+ v(xdut.xdacn.bot_a8) v(xdut.xdacn.bot_a7) v(xdut.xdacn.bot_b8) v(xdut.xdacn.bot_b7) v(xdut.xdacn.bot_a6) v(xdut.xdacn.bot_b6) v(xdut.xdacn.bot_a5) v(xdut.xdacn.bot_b5) v(xdut.xdacn.bot_a4) v(xdut.xdacn.bot_b4) v(xdut.xdacn.bot_a3) v(xdut.xdacn.bot_b3) v(xdut.xdacn.bot_a2) v(xdut.xdacn.bot_b2) v(xdut.xdacn.bot_a1) v(xdut.xdacn.bot_b1)
+ v(xdut.xcomp.platep4) v(xdut.xcomp.platep3) v(xdut.xcomp.platep2) v(xdut.xcomp.platep1) v(xdut.xcomp.platep0)
+ v(xdut.xcomp.platen4) v(xdut.xcomp.platen3) v(xdut.xcomp.platen2) v(xdut.xcomp.platen1) v(xdut.xcomp.platen0)
+ v(xdut.ack) v(xdut.long)

.control
run
linearize
wrdata timing_wave.txt v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.smp) v(xdut.clkc) v(xdut.rdy) v(xdut.q) v(vdd) v(vcm) v(vref) v(xdut.xdacp.bot_a8) v(xdut.xdacp.bot_a7) v(xdut.xdacp.bot_b8) v(xdut.xdacp.bot_b7) v(xdut.xdacp.bot_a6) v(xdut.xdacp.bot_b6) v(xdut.xdacp.bot_a5) v(xdut.xdacp.bot_b5) v(xdut.xdacp.bot_a4) v(xdut.xdacp.bot_b4) v(xdut.xdacp.bot_a3) v(xdut.xdacp.bot_b3) v(xdut.xdacp.bot_a2) v(xdut.xdacp.bot_b2) v(xdut.xdacp.bot_a1) v(xdut.xdacp.bot_b1) v(xdut.xdacn.bot_a8) v(xdut.xdacn.bot_a7) v(xdut.xdacn.bot_b8) v(xdut.xdacn.bot_b7) v(xdut.xdacn.bot_a6) v(xdut.xdacn.bot_b6) v(xdut.xdacn.bot_a5) v(xdut.xdacn.bot_b5) v(xdut.xdacn.bot_a4) v(xdut.xdacn.bot_b4) v(xdut.xdacn.bot_a3) v(xdut.xdacn.bot_b3) v(xdut.xdacn.bot_a2) v(xdut.xdacn.bot_b2) v(xdut.xdacn.bot_a1) v(xdut.xdacn.bot_b1) v(xdut.xcomp.platep4) v(xdut.xcomp.platep3) v(xdut.xcomp.platep2) v(xdut.xcomp.platep1) v(xdut.xcomp.platep0) v(xdut.xcomp.platen4) v(xdut.xcomp.platen3) v(xdut.xcomp.platen2) v(xdut.xcomp.platen1) v(xdut.xcomp.platen0) v(xdut.ack) v(xdut.long)
.endc
.end

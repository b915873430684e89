zanvik sine conversion, 16 codes of a near-Nyquist tone after one warm-up

.param fs=25meg fin={7*fs/16} amp=0.472 phase=17 tstop=681n
.param trim=16 period=40n

vinp inp_src 0 sin({vcm} {amp} {fin} 0 0 {phase})
vinn inn_src 0 sin({vcm} {-amp} {fin} 0 0 {phase})
vpd pd_src 0 0
.include benches/harness.inc
.include benches/trim_static.inc

.tran 50p {tstop}
.save v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
run
linearize
wrdata sine_wave.txt v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end

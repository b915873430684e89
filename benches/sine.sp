zanvik sine conversion, 16 codes of a near-Nyquist tone after one warm-up

.param fs=25meg fin={7*fs/16} amp=0.472 phase=17 tstop=681n
.param trim=16

* supplies through bond wires
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_w 0.5
lvdd vdd_w vdd 1n
vvref vref_src 0 {vref}
rvref vref_src vref_w 0.5
lvref vref_w vref 1n
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm_w 0.5
lvcm vcm_w vcm 1n

* input, -0.5 dBFS differential around vcm
vinp inp_src 0 sin({vcm} {amp} {fin} 0 0 {phase})
vinn inn_src 0 sin({vcm} {-amp} {fin} 0 0 {phase})
rinp inp_src vinp 50
rinn inn_src vinn 50

* sampling clock, power-down and trim
vclks clks_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 40n)
rclks clks_src clks 100
vpd pd_src 0 0
rpd pd_src pd 100
vtrim4 t4_src 0 {vdd*floor(trim/16)}
vtrim3 t3_src 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2 t2_src 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 t1_src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 t0_src 0 {vdd*(trim-2*floor(trim/2))}
rtrim4 t4_src trim4 100
rtrim3 t3_src trim3 100
rtrim2 t2_src trim2 100
rtrim1 t1_src trim1 100
rtrim0 t0_src trim0 100

xdut vinp vinn vref vcm clks pd trim4 trim3 trim2 trim1 trim0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 zanvik
.include $ROOT/circuits/zanvik.spice
.include $ROOT/circuits/sar_logic.spice

* output loads
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 10f

.options method=gear reltol=1e-4
.tran 50p {tstop}
.save v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp) v(vinn)

.control
run
linearize
wrdata sine_wave.txt v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp) v(vinn)
.endc
.end

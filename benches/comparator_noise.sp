comparator input-referred noise estimate and input capacitance

.include circuits/comparator.spice

.param clockdc=1

vdd vdd 0 {vdd}
vss vss 0 0

* inputs at the common mode, vp carries the small-signal stimulus
vp inp 0 dc {vcm} ac 1
vn inn 0 dc {vcm}

* comparator, for the integration time and the input capacitance
vck ck 0 dc {clockdc*vdd} pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rck ck clk 100
vtrim trimlow 0 0
vsense inp comparatorinp 0
vvref vref 0 {vref}
xdut comparatorinp inn clk vss q rdy vdd trimlow trimlow trimlow trimlow vref vdd vss comparator
xloadq q vss cparasitic c=5f
xloadrdy rdy vss cparasitic c=10f

* preamplifier at its evaluation point
* A copy of the comparator's tail and input pair with the integrating nodes held near vdd by
* noiseless resistors, because the latch has no stable small-signal point while it integrates.
xreplicatail rtail vdd vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xreplicap1 rintp inp rtail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplicap2 rintp inp rtail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplicap3 rintp inp rtail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplican1 rintn inn rtail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplican2 rintn inn rtail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplican3 rintn inn rtail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
rloadp vdd rintp 1k noisy=0
rloadn vdd rintn 1k noisy=0

.option method=gear reltol=1e-4

.control
* integration time, clk 50 % to the integrating nodes at half supply
tran 5p 3n
meas tran vsupply find v(vdd) at=0.5n
meas tran tclk when v(clk)='vsupply/2' rise=1
meas tran tint when v(xdut.intp)='vsupply/2' fall=1
let integration = tint - tclk
let bandwidth = 1/(2*integration)
set bandwidth = $&bandwidth
echo "integration_time_ns = $&integration"
destroy all

* Input-referred density of the pair integrated up to the noise bandwidth of an integrator of
* that length. The latch's own noise is left out, so this is an estimate.
op
noise v(rintp, rintn) vp dec 20 10meg $bandwidth
setplot noise2
let noise_uv = inoise_total*1e6
echo "comparator_noise_uv_rms = $&noise_uv"

* input capacitance of the comparator alone, at its balanced evaluation point and in reset
ac lin 1 100meg 100meg
let cin_evaluation = abs(imag(i(vsense)))/(2*pi*100meg)*1e15
echo "input_capacitance_evaluation_ff = $&cin_evaluation"
alterparam clockdc=0
reset
ac lin 1 100meg 100meg
let cin_reset = abs(imag(i(vsense)))/(2*pi*100meg)*1e15
echo "input_capacitance_reset_ff = $&cin_reset"
.endc

.end

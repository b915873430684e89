comparator input-referred noise estimate and input capacitance

.include circuits/comparator.spice

.param clockdc=1

* trim code bits, 16 unless the model bench sets its own code
.param trimbit4=1 trimbit3=0 trimbit2=0 trimbit1=0 trimbit0=0

vdd vdd 0 {vdd}
vss vss 0 0

* inputs at the common mode, vp carries the small-signal stimulus
vp inp 0 dc {vcm} ac 1
vn inn 0 dc {vcm}

* converter's bias during a conversion, trimen high and the trim plates driven
vvref vref 0 {vref}
vtrimen trimen 0 {vdd}
vtrim4 trim4 0 {trimbit4*vdd}
vtrim3 trim3 0 {trimbit3*vdd}
vtrim2 trim2 0 {trimbit2*vdd}
vtrim1 trim1 0 {trimbit1*vdd}
vtrim0 trim0 0 {trimbit0*vdd}

* comparator in its clock, for the integration time and the input capacitance
vck ck 0 dc {clockdc*vdd} pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rck ck clk 100
vsense inp comparatorinp 0
xdut comparatorinp inn clk trimen q rdy trim4 trim3 trim2 trim1 trim0 vref vdd vss comparator
xloadq q vss cparasitic c=5f
xloadrdy rdy vss cparasitic c=10f

* the same comparator at its evaluation point
* Its clock is held high and its integrating nodes near vdd by noiseless resistors, because the
* latch has no stable small-signal point while it integrates.
xnoise inp inn vdd trimen qnoise rdynoise trim4 trim3 trim2 trim1 trim0 vref vdd vss comparator
xloadqnoise qnoise vss cparasitic c=5f
xloadrdynoise rdynoise vss cparasitic c=10f
rloadp vdd xnoise.intp 1k noisy=0
rloadn vdd xnoise.intn 1k noisy=0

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

* Input-referred density integrated up to the noise bandwidth of an integrator of that length.
* The latch's regeneration is left out, so this is an estimate.
op
let pair_current_ua = (v(vdd) - v(xnoise.intp) + v(vdd) - v(xnoise.intn))/1k*1e6
echo "evaluation_current_ua = $&pair_current_ua"
noise v(xnoise.intp, xnoise.intn) vp dec 20 10meg $bandwidth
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

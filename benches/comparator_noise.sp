comparator input-referred noise estimate and input capacitance

.include /work/main/circuits/comparator.spice

.param clockdc=1

vdd vdd 0 {vdd}
vss vss 0 0

* inputs at the common mode, the input source carries the noise analysis stimulus
vp inp 0 dc {vcm} ac 1
vn inn 0 dc {vcm}

* dc level for op, noise and ac; one decision for the integration time
vck ck 0 dc {clockdc*vdd} pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rck ck clk 100

vtrim trimlow 0 0
xdut inp inn clk q rdy vdd trimlow trimlow trimlow trimlow vdd vss comparator
xloadq q vss cparasitic c=5f
xloadrdy rdy vss cparasitic c=10f

.option method=gear reltol=1e-4

.control
* integration time from a transient decision, clk 50 % to the integrating nodes at half supply
tran 5p 3n
meas tran vsupply find v(vdd) at=0.5n
meas tran tclk when v(clk)='vsupply/2' rise=1
meas tran tint when v(xdut.intp)='vsupply/2' fall=1
let integration = tint - tclk
let bandwidth = 1/(2*integration)
set bandwidth = $&bandwidth
echo "integration_time_ns = $&integration"
destroy all

* The latch is linearized at its balanced evaluation point, so the noise is an estimate.
* Input-referred density is integrated up to the noise bandwidth of an integrator of that length.
op
noise v(xdut.outp, xdut.outn) vp dec 20 10meg $bandwidth
setplot noise2
let noise_uv = sqrt(inoise_total^2)*1e6
print inoise_total
echo "comparator_noise_uv_rms = $&noise_uv"

* input capacitance in evaluation and in reset
ac lin 1 100meg 100meg
let cin_evaluation = abs(imag(i(vp)))/(2*pi*100meg)*1e15
echo "input_capacitance_evaluation_ff = $&cin_evaluation"
alterparam clockdc=0
reset
ac lin 1 100meg 100meg
let cin_reset = abs(imag(i(vp)))/(2*pi*100meg)*1e15
echo "input_capacitance_reset_ff = $&cin_reset"
.endc

.end

zanvik power at 25 MS/s, three conversions of a near-Nyquist tone after one warm-up

.param fs=25meg fin={7*fs/16} amp=0.472 phase=17
.param trim=16 period=40n

vinp inp_src 0 sin({vcm} {amp} {fin} 0 0 {phase})
vinn inn_src 0 sin({vcm} {-amp} {fin} 0 0 {phase})
vpd pd_src 0 0
.include benches/harness.inc
.include benches/trim_static.inc

.tran 50p 170n
.save v(vdd_src) v(vref_src) v(vcm_src) i(vvdd) i(vvref) i(vvcm)

.control
run
let vdd_power = -v(vdd_src)*i(vvdd)*1e6
let vref_power = -v(vref_src)*i(vvref)*1e6
let vcm_power = -v(vcm_src)*i(vvcm)*1e6
meas tran vdd_uw avg vdd_power from=50n to=170n
meas tran vref_uw avg vref_power from=50n to=170n
meas tran vcm_uw avg vcm_power from=50n to=170n
.endc
.end

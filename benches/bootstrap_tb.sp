bootstrap switch testbench
.include circuits/bootstrap.spice

.param fs=25meg period=40n
.param fin={7/16*fs} amp=0.472
.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7

vsine vdd_sine 0 {vdd}
vtest vdd_test 0 {vdd}
vwake vdd_wake 0 {vdd}
vss vss 0 0
vpd pd_source 0 0
rpd pd_source pd 100

* clocks, tracking for the last 10 ns of each period
vsmp smp_source 0 pulse(0 {vdd} 30n 100p 100p 9.9n {period})
vsmpb smpb_source 0 pulse({vdd} 0 30n 100p 100p 9.9n {period})
vsmpt smpt_source 0 pulse(0 {vdd} 30n 100p 100p 9.9n {period})
vsmpbt smpbt_source 0 pulse({vdd} 0 30n 100p 100p 9.9n {period})

* differential sine pair
vinp sinep 0 sin(0.5 {amp} {fin})
vinn sinen 0 sin(0.5 {-amp} {fin})
rinp sinep vinp 50
rinn sinen vinn 50
rsmpp smp_source smpp 100
rsmpbp smpb_source smpbp 100
rsmpn smp_source smpn 100
rsmpbn smpb_source smpbn 100
xswp vinp topp smpp smpbp pd vdd_sine vss bootstrap
xswn vinn topn smpn smpbn pd vdd_sine vss bootstrap
* each top plate carries a dac array of 2.7 um units (2.91 pF), and about 95 fF of trim arrays (64 fF),
* comparator input pair (25 fF) and wire
xcp topp vss cap_cmim w=44u l=44u
xcn topn vss cap_cmim w=44u l=44u
xwp topp vss cparasitic c=95f
xwn topn vss cparasitic c=95f

* on-resistance, 100 uA drawn from top while tracking
vr0 r0_source 0 0
vr5 r5_source 0 0.5
vr10 r10_source 0 1.0
rr0 r0_source r0_in 50
rr5 r5_source r5_in 50
rr10 r10_source r10_in 50
rsmpr0 smpt_source smpr0 100
rsmpbr0 smpbt_source smpbr0 100
rsmpr5 smpt_source smpr5 100
rsmpbr5 smpbt_source smpbr5 100
rsmpr10 smpt_source smpr10 100
rsmpbr10 smpbt_source smpbr10 100
xswr0 r0_in r0_top smpr0 smpbr0 pd vdd_test vss bootstrap
xswr5 r5_in r5_top smpr5 smpbr5 pd vdd_test vss bootstrap
xswr10 r10_in r10_top smpr10 smpbr10 pd vdd_test vss bootstrap
xcr0 r0_top vss cap_cmim w=44u l=44u
xcr5 r5_top vss cap_cmim w=44u l=44u
xcr10 r10_top vss cap_cmim w=44u l=44u
xwr0 r0_top vss cparasitic c=95f
xwr5 r5_top vss cparasitic c=95f
xwr10 r10_top vss cparasitic c=95f
ir0 r0_top 0 pulse(0 100u 31n 100p 100p 8.8n {period})
ir5 r5_top 0 pulse(0 100u 31n 100p 100p 8.8n {period})
ir10 r10_top 0 pulse(0 100u 31n 100p 100p 8.8n {period})

* hold, input driven to the opposite rail during each hold phase
vfall fall_source 0 pulse(1.0 0 41n 1n 1n 27n {period})
vrise rise_source 0 pulse(0 1.0 41n 1n 1n 27n {period})
rfall fall_source fall_in 50
rrise rise_source rise_in 50
rsmpf smpt_source smpf 100
rsmpbf smpbt_source smpbf 100
rsmpr smpt_source smpr 100
rsmpbr smpbt_source smpbr 100
xswf fall_in fall_top smpf smpbf pd vdd_test vss bootstrap
xswr rise_in rise_top smpr smpbr pd vdd_test vss bootstrap
xcf fall_top vss cap_cmim w=44u l=44u
xcr rise_top vss cap_cmim w=44u l=44u
xwf fall_top vss cparasitic c=95f
xwr rise_top vss cparasitic c=95f

* recovery from power-down with an empty boost capacitor and a 1.0 V input
* pd falls 1 ns before the first tracking phase, so only the second sample has had a full hold to recharge
vpdwake pdwake_source 0 pwl(0 {vdd} 68.9n {vdd} 69n 0)
vsmpw smpw_source 0 pulse(0 {vdd} 70n 100p 100p 9.9n {period})
vsmpbw smpbw_source 0 pulse({vdd} 0 70n 100p 100p 9.9n {period})
vwin wake_source 0 1.0
rwin wake_source wake_in 50
rpdw pdwake_source pdwake 100
rsmpw smpw_source smpw 100
rsmpbw smpbw_source smpbw 100
xsww wake_in wake_top smpw smpbw pdwake vdd_wake vss bootstrap
xcw wake_top vss cap_cmim w=44u l=44u
xww wake_top vss cparasitic c=95f
.ic v(xsww.boost)=0 v(xsww.base)=0 v(wake_top)=0

.control
save sinep sinen vinp topp topn r0_in r0_top r5_in r5_top r10_in r10_top fall_top rise_top
+ vdd_sine xswr5.gate wake_in wake_top vsine#branch vwake#branch vsmp#branch vsmpb#branch
tran 10p 720n 0 20p
let vdd_level = v(vdd_sine)[0]
let diff = v(topp)-v(topn)
let lagp = v(topp)-v(sinep)
let drop_r0 = v(r0_in)-v(r0_top)
let drop_r5 = v(r5_in)-v(r5_top)
let drop_r10 = v(r10_in)-v(r10_top)
let vgs_r5 = v(xswr5.gate)-v(r5_in)

* on-resistance near the end of the third tracking phase
meas tran drop0 find drop_r0 at=119.5n
meas tran drop5 find drop_r5 at=119.5n
meas tran drop10 find drop_r10 at=119.5n
let ron0_ohm = drop0/100u
let ron05_ohm = drop5/100u
let ron10_ohm = drop10/100u
meas tran boost_vgs_v find vgs_r5 at=119.5n

* hold over 28 ns with the input at the opposite rail
meas tran fall_start find v(fall_top) at=120.9n
meas tran fall_end find v(fall_top) at=148.9n
meas tran rise_start find v(rise_top) at=120.9n
meas tran rise_end find v(rise_top) at=148.9n
let droop_fall_mv = 1000*(fall_end-fall_start)
let droop_rise_mv = 1000*(rise_end-rise_start)

* power-down current and recovery
meas tran pd_charge integ i(vwake) from=10n to=60n
let pd_current_na = -1e9*pd_charge/50n
meas tran first find v(wake_top) at=82n
meas tran second find v(wake_top) at=122n
meas tran settled find v(wake_top) at=242n
let pd_first_mv = 1000*(first-settled)
let pd_second_mv = 1000*(second-settled)

* sine, 16 samples over 7 input cycles after one warm-up conversion
let pi2 = 2*3.14159265358979
let fin = 7/16*25e6
let count = 16
let sum = 0
let sumc = 0
let sums = 0
let sump = 0
let sumcp = 0
let sumsp = 0
let track_err_mv = 0
let droop_sine_mv = 0
let k = 2
while k < 18
  let tfall = k*40n
  let thold = tfall + 2n
  let tmid = tfall + 50p
  meas tran held find diff at=$&thold
  meas tran heldp find v(topp) at=$&thold
  meas tran lag find lagp at=$&tmid
  let tlate = tfall + 29n
  meas tran late find diff at=$&tlate
  if abs(late-held) > abs(droop_sine_mv/1000)
    let droop_sine_mv = 1000*(late-held)
  end
  let phase = pi2*fin*tfall
  let sum = sum + held
  let sumc = sumc + held*cos(phase)
  let sums = sums + held*sin(phase)
  let sump = sump + heldp
  let sumcp = sumcp + heldp*cos(phase)
  let sumsp = sumsp + heldp*sin(phase)
  if abs(lag) > abs(track_err_mv/1000)
    let track_err_mv = 1000*lag
  end
  let k = k + 1
end
let offset = sum/count
let cosine = 2*sumc/count
let sine = 2*sums/count
let offset_p = sump/count
let cosine_p = 2*sumcp/count
let sine_p = 2*sumsp/count
let residual = 0
let residualp = 0
let k = 2
while k < 18
  let tfall = k*40n
  let thold = tfall + 2n
  meas tran held find diff at=$&thold
  meas tran heldp find v(topp) at=$&thold
  let phase = pi2*fin*tfall
  let miss = held - offset - cosine*cos(phase) - sine*sin(phase)
  let missp = heldp - offset_p - cosine_p*cos(phase) - sine_p*sin(phase)
  let residual = residual + miss*miss
  let residualp = residualp + missp*missp
  let k = k + 1
end
let distortion_mv = 1000*sqrt(residual/count)
let distortion_se_mv = 1000*sqrt(residualp/count)
let gain = sqrt(cosine*cosine + sine*sine)/(2*0.472)

* supply and clock energy of the pair over one steady period
meas tran supply_charge integ i(vsine) from=400n to=440n
let energy_pj = -1e12*supply_charge*vdd_level/2
let power_uw = energy_pj*1e-12*25e6*1e6
meas tran smp_edge integ i(vsmp) from=429.9n to=431n
meas tran smpb_edge integ i(vsmpb) from=439.9n to=441n
let smp_cap_ff = -1e15*smp_edge/vdd_level/2
let smpb_cap_ff = -1e15*smpb_edge/vdd_level/2

print ron0_ohm ron05_ohm ron10_ohm boost_vgs_v
print droop_fall_mv droop_rise_mv droop_sine_mv
print track_err_mv distortion_mv distortion_se_mv gain
print energy_pj power_uw smp_cap_ff smpb_cap_ff
print pd_current_na pd_first_mv pd_second_mv
.endc
.end

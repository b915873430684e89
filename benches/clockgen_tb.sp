clockgen testbench: start delay, settling delays, clkc fall after rdy, power-down

.include circuits/comparator.spice
.include circuits/clockgen.spice

.param longfirst=1 longthen=1 tlong=100n tdone=100n powerdown=0

vdd vdd 0 {vdd}
vss vss 0 0

* sampling clock, high at the op so the loop starts from rest
vclks clkssrc 0 pulse({vdd} 0 9.95n 100p 100p 29.9n 40n)
rclks clkssrc clks 100
vpd pdsrc 0 {powerdown*vdd}
rpd pdsrc pd 100
vlong longsrc 0 pwl(0 {longfirst*vdd} {tlong} {longfirst*vdd} {tlong+100p} {longthen*vdd})
rlong longsrc long 100
vdone donesrc 0 pwl(0 0 {tdone} 0 {tdone+100p} {vdd} 39n {vdd} 39.1n 0)
rdone donesrc done 100

* comparator on dac top plates held 1 mV apart
vp sp 0 {vcm+0.5m}
vn sn 0 {vcm-0.5m}
rp sp inp 10k
rn sn inn 10k
xplatep inp vss cap_cmim w=40u l=40u
xplaten inn vss cap_cmim w=40u l=40u
vtrim trimsrc 0 0
rtrim trimsrc trimlow 100
vvref vref 0 {vref}
xcomparator inp inn clkc trimen q rdy vdd trimlow trimlow trimlow trimlow vref vdd vss comparator
xloadq q vss cparasitic c=5f

vddclock vddclock 0 {vdd}
xdut clks pd rdy done long smp smpb trimen clkc vddclock vss clockgen

* switch gates, dac reset and register clear
xloadsmp smp vss cap_cmim w=9.8u l=9.8u
xloadsmpb smpb vss cap_cmim w=7u l=7u
xloadrdy rdy vss cparasitic c=10f

.option method=gear reltol=1e-4

.control
save clks smp smpb clkc rdy long done vddclock#branch

* long delay everywhere
alterparam longfirst=1
alterparam longthen=1
reset
tran 20p 40n
meas tran vsupply find v(vdd) at=1n
meas tran tsmp when v(smp)='vsupply/2' fall=1
meas tran tclkc1 when v(clkc)='vsupply/2' rise=1
meas tran trdy1 when v(rdy)='vsupply/2' rise=1
meas tran tfall1 when v(clkc)='vsupply/2' fall=1 td=$&trdy1
meas tran tclkc2 when v(clkc)='vsupply/2' rise=2
meas tran trdy2 when v(rdy)='vsupply/2' rise=2
meas tran tclkc3 when v(clkc)='vsupply/2' rise=3
meas tran trdy5 when v(rdy)='vsupply/2' rise=5
meas tran tclkc6 when v(clkc)='vsupply/2' rise=6
let start = (tclkc1 - tsmp)*1e9
let clkc_fall = (tfall1 - trdy1)*1e9
let long_delay = (tclkc6 - trdy5)*1e9
let decision = (trdy1 - tclkc1)*1e9
set second_edge = $&trdy2
echo "start_delay_ns = $&start"
echo "clkc_fall_after_rdy_ns = $&clkc_fall"
echo "long_delay_ns = $&long_delay"
echo "decision_in_loop_ns = $&decision"
destroy all

* short delay everywhere
alterparam longfirst=0
alterparam longthen=0
reset
tran 20p 40n
meas tran vsupply find v(vdd) at=1n
meas tran trdy5 when v(rdy)='vsupply/2' rise=5
meas tran tclkc6 when v(clkc)='vsupply/2' rise=6
let short_delay = (tclkc6 - trdy5)*1e9
echo "short_delay_ns = $&short_delay"
destroy all

* one conversion: long after the first two decisions, done after the tenth
let tlong = $second_edge + 0.3n
alterparam longfirst=1
alterparam longthen=0
alterparam tlong=$&tlong
reset
tran 20p 40n
meas tran vsupply find v(vdd) at=1n
meas tran tsmp when v(smp)='vsupply/2' fall=1
meas tran trdy10 when v(rdy)='vsupply/2' rise=10
let last = (trdy10 - tsmp)*1e9
let tdone = trdy10 + 0.3n
let tcheck = trdy10 + 2n
set tdone = $&tdone
set tcheck = $&tcheck
echo "last_decision_ns = $&last"
destroy all
alterparam tdone=$tdone
reset
tran 20p 40n
meas tran vsupply find v(vdd) at=1n
meas tran isupply avg vddclock#branch from=0 to=40n
let power = -isupply*vsupply*1e6
echo "clockgen_power_uw = $&power"
meas tran clkc_after_done max v(clkc) from=$tcheck to=38n
echo "clkc_max_after_done_v = $&clkc_after_done"
destroy all

* power-down with clks running
alterparam powerdown=1
reset
tran 50p 80n
meas tran vsupply find v(vdd) at=1n
meas tran smp_max max v(smp) from=1n to=80n
meas tran clkc_max max v(clkc) from=1n to=80n
meas tran ipd avg vddclock#branch from=40n to=80n
let ipd_ua = -ipd*1e6
echo "pd_smp_max_v = $&smp_max"
echo "pd_clkc_max_v = $&clkc_max"
echo "pd_supply_current_ua = $&ipd_ua"
.endc

.end

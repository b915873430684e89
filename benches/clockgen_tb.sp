clockgen testbench: start delay, settling delays, ack handshake, copy hold, clkc fall after rdy, power-down

.include circuits/comparator.spice
.include circuits/clockgen.spice
.include circuits/bootstrap.spice
.include circuits/sar_logic.spice

.param powerdown=0 hold_test=0 ack_delay=0.2n rdy_edge=50p ack_edge=80p
.param earliest_ack={liberty_corner < 0 ? sar_tmin_ack_slow : (liberty_corner > 0 ? sar_tmin_ack_fast : sar_tmin_ack_typ)}

vdd vdd 0 {vdd}
vss vss 0 0

* sampling clock, high at the op so the loop starts from rest
* the copy's hold test keeps the loop sampling, so that only the second copy of clockgen moves.
vclks clkssrc 0 pulse({vdd} 0 {hold_test ? 100n : 9.95n} 100p 100p 29.9n 40n)
rclks clkssrc clks 100
* power-down rises after the operating point, which the bootstraps' floating boost nodes would leave undefined
vpd pdsrc 0 pwl(0 0 1n 0 1.1n {powerdown*vdd})
rpd pdsrc pd 100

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

* register, its ack, long and done close the loop
xsar q rdy smp pd
+ p_a8 p_a7 p_b8 p_b7 p_up6 p_dn6 p_up5 p_dn5 p_up4 p_dn4 p_up3 p_dn3 p_up2 p_dn2 p_upa1 p_dna1 p_upb1 p_dnb1
+ n_a8 n_a7 n_b8 n_b7 n_up6 n_dn6 n_up5 n_dn5 n_up4 n_dn4 n_up3 n_dn3 n_up2 n_dn2 n_upa1 n_dna1 n_upb1 n_dnb1
+ ack long done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dready vdd vss sar_logic

vddclock vddclock 0 {vdd}
xdut clks pd rdy ack done long smp smpb trimen clkc vddclock vss clockgen

* both sampling switches on dac-sized top plates
vddboot vddboot 0 {vdd}
vin insrc 0 {vcm}
rinp insrc vinp 50
rinn insrc vinn 50
xbootp vinp topp smp smpb pd vddboot vss bootstrap
xbootn vinn topn smp smpb pd vddboot vss bootstrap
xtopp topp vss cap_cmim w=44u l=44u
xtopn topn vss cap_cmim w=44u l=44u

* wiring as in the converter
xwsmp smp vss cparasitic c=20f
xwsmpb smpb vss cparasitic c=20f
xwclkc clkc vss cparasitic c=5f
xwrdy rdy vss cparasitic c=5f
xwack ack vss cparasitic c=5f
xwq q vss cparasitic c=5f

* second copy for the hold of the ack copy
* rdy rises at 3 and 6 ns with the loop's edge, ack moves ack_delay after each rise with the edge of
* the register's output bridge
vrdyhold rdyhold 0 pwl(0 0 {3n-rdy_edge/2} 0 {3n+rdy_edge/2} {vdd} {4n-rdy_edge/2} {vdd} {4n+rdy_edge/2} 0
+ {6n-rdy_edge/2} 0 {6n+rdy_edge/2} {vdd} {7n-rdy_edge/2} {vdd} {7n+rdy_edge/2} 0)
vackhold ackhold 0 pwl(0 0 {3n+ack_delay-ack_edge/2} 0 {3n+ack_delay+ack_edge/2} {vdd}
+ {6n+ack_delay-ack_edge/2} {vdd} {6n+ack_delay+ack_edge/2} 0)
vclkshold clkshold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
* the register's earliest rdy-to-ack, in volts a nanosecond for the control section
vearliest earliest 0 {earliest_ack*1e9}
xhold clkshold vss rdyhold ackhold vss vss smphold smpbhold trimenhold clkchold vdd vss clockgen

.option method=gear reltol=1e-4

* the comparator's output latch has no defined state at the operating point, so it starts with q and rdy low
.ic v(q)=0 v(rdy)=0

.control
save clks smp smpb clkc rdy ack long done vddclock#branch xhold.copy earliest

* one conversion: long after decisions 1 to 3, done after the tenth
reset
tran 20p 40n
meas tran vsupply find v(vdd) at=1n
meas tran tsmp when v(smp)='vsupply/2' fall=1
meas tran tclkc1 when v(clkc)='vsupply/2' rise=1
meas tran trdy1 when v(rdy)='vsupply/2' rise=1
meas tran tfall1 when v(clkc)='vsupply/2' fall=1 td=$&trdy1
meas tran trdy2 when v(rdy)='vsupply/2' rise=2
meas tran tclkc3 when v(clkc)='vsupply/2' rise=3
meas tran tack2 when v(ack)='vsupply/2' fall=1
meas tran trdy5 when v(rdy)='vsupply/2' rise=5
meas tran tclkc6 when v(clkc)='vsupply/2' rise=6
meas tran trdy10 when v(rdy)='vsupply/2' rise=10
meas tran rdy_low when v(rdy)='0.1*vsupply' rise=1
meas tran rdy_high when v(rdy)='0.9*vsupply' rise=1
let start = (tclkc1 - tsmp)*1e9
let clkc_fall = (tfall1 - trdy1)*1e9
let decision = (trdy1 - tclkc1)*1e9
let long_delay = (tclkc3 - trdy2)*1e9
let ack_to_clkc = (tclkc3 - tack2)*1e9
let rdy_to_ack = (tack2 - trdy2)*1e9
let short_delay = (tclkc6 - trdy5)*1e9
let last = (trdy10 - tsmp)*1e9
let edge = (rdy_high - rdy_low)/0.8
set rdy_edge = $&edge
echo "start_delay_ns = $&start"
echo "clkc_fall_after_rdy_ns = $&clkc_fall"
echo "decision_in_loop_ns = $&decision"
echo "long_delay_ns = $&long_delay"
echo "short_delay_ns = $&short_delay"
echo "rdy_to_ack_ns = $&rdy_to_ack"
echo "ack_to_clkc_ns = $&ack_to_clkc"
echo "last_decision_ns = $&last"

* decisions and ack toggles in the conversion, none lost or doubled
let clock_high = v(clkc) gt vsupply/2
let ack_high = v(ack) gt vsupply/2
let points = length(clock_high)
let clock_rises = clock_high[1,points-1] - clock_high[0,points-2]
let ack_moves = ack_high[1,points-1] - ack_high[0,points-2]
let clkc_rises = mean(clock_rises gt 0)*(points-1)
let ack_toggles = mean(abs(ack_moves) gt 0)*(points-1)
echo "clkc_rises = $&clkc_rises"
echo "ack_toggles = $&ack_toggles"

meas tran isupply avg vddclock#branch from=0 to=40n
let power = -isupply*vsupply*1e6
echo "clockgen_power_uw = $&power"
let tcheck = trdy10 + 0.5n
meas tran clkc_after_done max v(clkc) from=$&tcheck to=39.9n
echo "clkc_max_after_done_v = $&clkc_after_done"
destroy all

* copy hold: the earliest ack after rdy that the copy no longer takes
* bisection between an ack that moves before rdy and one well after it. Each try
* raises ack after the first rdy edge and drops it after the second, and passes
* when the copy kept the old ack both times.
alterparam hold_test=1
alterparam rdy_edge=$rdy_edge
set taken = -0.3e-9
set kept = 0.5e-9
repeat 12
  let try = ($taken + $kept)/2
  alterparam ack_delay=$&try
  reset
  tran 10p 9n
  meas tran vsupply find v(vdd) at=1n
  meas tran first find v(xhold.copy) at=5n
  meas tran second find v(xhold.copy) at=8.5n
  if (first < vsupply/2) & (second > vsupply/2)
    set kept = $&try
  else
    set taken = $&try
  end
  meas tran earliest find v(earliest) at=1n
  set earliest = $&earliest
  destroy all
end
let hold = $kept*1e9
let margin = $earliest - hold
echo "copy_hold_ns = $&hold"
echo "ack_earliest_ns = $earliest"
echo "copy_hold_margin_ns = $&margin"
alterparam hold_test=0

* power-down with clks running
alterparam powerdown=1
reset
tran 50p 80n
meas tran vsupply find v(vdd) at=1n
meas tran smp_max max v(smp) from=3n to=80n
meas tran clkc_max max v(clkc) from=3n to=80n
meas tran ipd avg vddclock#branch from=40n to=80n
let ipd_ua = -ipd*1e6
echo "pd_smp_max_v = $&smp_max"
echo "pd_clkc_max_v = $&clkc_max"
echo "pd_supply_current_ua = $&ipd_ua"
.endc

.end

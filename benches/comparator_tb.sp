comparator testbench: decision time, q ahead of rdy, energy

.include circuits/comparator.spice
.include circuits/clockgen.spice

.param dv=1m code4=1 code3=0 code2=0 code1=0 code0=0 mode=1

vdd vdd 0 {vdd}
vss vss 0 0

* dac top plates
* mode 1 swaps the input sign at 5 ns, and the 25 ns plate time constant has settled by the second clock.
vp sp 0 pwl(0 {vcm+dv/2} 5n {vcm+dv/2} 5.1n {vcm+(mode == 1 ? -1 : 1)*dv/2})
vn sn 0 pwl(0 {vcm-dv/2} 5n {vcm-dv/2} 5.1n {vcm-(mode == 1 ? -1 : 1)*dv/2})
rp sp inp 10k
rn sn inn 10k
xplatep inp vss cap_cmim w=40u l=40u
xplaten inn vss cap_cmim w=40u l=40u

* clock
* mode 1 gives decisions at 1 ns and 150 ns, mode 2 one every 4 ns.
vck ck 0 pulse(0 {vdd} {mode == 0 ? 100n : 1n} 100p 100p 1.9n {mode == 1 ? 149n : 4n})
rck ck clk 100

* trim code
vtrim4 trimsrc4 0 {code4*vdd}
vtrim3 trimsrc3 0 {code3*vdd}
vtrim2 trimsrc2 0 {code2*vdd}
vtrim1 trimsrc1 0 {code1*vdd}
vtrim0 trimsrc0 0 {code0*vdd}
rtrim4 trimsrc4 trim4 100
rtrim3 trimsrc3 trim3 100
rtrim2 trimsrc2 trim2 100
rtrim1 trimsrc1 trim1 100
rtrim0 trimsrc0 trim0 100

* trimen stays low: the inputs are driven, so the trim plates would only load them
vvref vref 0 {vref}
xdut inp inn clk vss q rdy trim4 trim3 trim2 trim1 trim0 vref vdd vss comparator

* register pins with their wires, and clockgen's rdy input
* clockgen samples, so its clkc stays low, and it has its own supply so that the energy is the comparator's
.include build/rtl/sar_delays.inc
xloadq q vss cparasitic c={sar_cin_q + 5f}
xloadrdy rdy vss cparasitic c={sar_cin_rdy + 5f}
vddclock vddclock 0 {vdd}
xclockgen vddclock vss rdy vss vss vss smp smpb trimenclock clkcclock vddclock vss clockgen

.option method=gear reltol=1e-4

* the output latch has no defined state at the operating point, so it starts with q low
.ic v(q)=0

.control
save clk q rdy inp inn vdd#branch

* decision time and q ahead of rdy, second decision flips q
* results go through shell variables because each tran opens a new plot
set worst_margin = 1
set worst_decision_1m = 0
set worst_decision_01m = 0
set q_errors = 0
foreach d 1m -1m 0.1m -0.1m
  alterparam mode=1
  alterparam dv=$d
  reset
  tran 20p 154n
  meas tran tclk when v(clk)=0.6 rise=2
  meas tran vsupply find v(clk) at=152n
  meas tran trdy when v(rdy)='vsupply/2' rise=2
  meas tran tq when v(q)='vsupply/2' cross=last
  meas tran qend find v(q) at=152n
  let decision = (trdy - tclk)*1e9
  let margin = (trdy - tq)*1e9
  let high_q = qend gt vsupply/2
  if $d < 0
    let q_errors = $q_errors + (1 - high_q)
  else
    let q_errors = $q_errors + high_q
  end
  let worst_margin = min($worst_margin, margin)
  set q_errors = $&q_errors
  set worst_margin = $&worst_margin
  echo "decision_ns_$d = $&decision"
  echo "q_before_rdy_ns_$d = $&margin"
  if abs($d) > 0.5m
    let worst = max($worst_decision_1m, decision)
    set worst_decision_1m = $&worst
  else
    let worst = max($worst_decision_01m, decision)
    set worst_decision_01m = $&worst
  end
  destroy all
end
echo "decision_1mv_ns = $worst_decision_1m"
echo "decision_01mv_ns = $worst_decision_01m"
echo "q_errors = $q_errors"
echo "q_before_rdy_min_ns = $worst_margin"

* energy, ten decisions
alterparam mode=2
alterparam dv=1m
reset
tran 20p 42n
meas tran isupply avg vdd#branch from=1n to=41n
meas tran vsupply find v(clk) at=2.5n
let energy = -isupply*vsupply*4n*1e15
let power = -isupply*vsupply*1e6
echo "energy_per_decision_fj = $&energy"
echo "power_250m_decisions_uw = $&power"
destroy all

.endc

.end

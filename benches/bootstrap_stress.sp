bootstrap switch terminal voltages
.include /work/main/circuits/bootstrap.spice

.param fs=25meg period=40n
.param fin={7/16*fs}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_source 0 0
rpd pd_source pd 100
vsmp smp_source 0 pulse(0 {vdd} 30n 100p 100p 9.9n {period})
vsmpb smpb_source 0 pulse({vdd} 0 30n 100p 100p 9.9n {period})

* full-scale sine, and both rails held
vsine sine_source 0 sin(0.5 0.5 {fin})
vhigh high_source 0 1.0
vlow low_source 0 0

rsine sine_source in_sine 50
rsmpsine smp_source smp_sine 100
rsmpbsine smpb_source smpb_sine 100
xsine in_sine top_sine smp_sine smpb_sine pd vdd vss bootstrap
xcsine top_sine vss cap_cmim w=40.8u l=40.8u
xwsine top_sine vss cparasitic c=60f

rhigh high_source in_high 50
rsmphigh smp_source smp_high 100
rsmpbhigh smpb_source smpb_high 100
xhigh in_high top_high smp_high smpb_high pd vdd vss bootstrap
xchigh top_high vss cap_cmim w=40.8u l=40.8u
xwhigh top_high vss cparasitic c=60f

rlow low_source in_low 50
rsmplow smp_source smp_low 100
rsmpblow smpb_source smpb_low 100
xlow in_low top_low smp_low smpb_low pd vdd vss bootstrap
xclow top_low vss cap_cmim w=40.8u l=40.8u
xwlow top_low vss cparasitic c=60f

.control
tran 10p 700n 0 50p

let xmsw_vds_v = 0
let xmsw_vgs_v = 0
let xmsw_vgd_v = 0
let xmsw_vgb_v = 0
let xmenable_vds_v = 0
let xmenable_vgs_v = 0
let xmenable_vgd_v = 0
let xmenable_vgb_v = 0
let xmcharge_vds_v = 0
let xmcharge_vgs_v = 0
let xmcharge_vgd_v = 0
let xmcharge_vgb_v = 0
let xmreset_vds_v = 0
let xmreset_vgs_v = 0
let xmreset_vgd_v = 0
let xmreset_vgb_v = 0
let xmlift_vds_v = 0
let xmlift_vgs_v = 0
let xmlift_vgd_v = 0
let xmlift_vgb_v = 0
let xmbase_vds_v = 0
let xmbase_vgs_v = 0
let xmbase_vgd_v = 0
let xmbase_vgb_v = 0
let xmstart_vds_v = 0
let xmstart_vgs_v = 0
let xmstart_vgd_v = 0
let xmstart_vgb_v = 0
let xmfollow_vds_v = 0
let xmfollow_vgs_v = 0
let xmfollow_vgd_v = 0
let xmfollow_vgb_v = 0
let xmrelease_vds_v = 0
let xmrelease_vgs_v = 0
let xmrelease_vgd_v = 0
let xmrelease_vgb_v = 0
let xmcascode_vds_v = 0
let xmcascode_vgs_v = 0
let xmcascode_vgd_v = 0
let xmcascode_vgb_v = 0
let xmoff_vds_v = 0
let xmoff_vgs_v = 0
let xmoff_vgd_v = 0
let xmoff_vgb_v = 0
let xmpark_vds_v = 0
let xmpark_vgs_v = 0
let xmpark_vgd_v = 0
let xmpark_vgb_v = 0

foreach inst sine high low
  let peak = vecmax(abs(v(top_{$inst})-v(in_{$inst})))
  let xmsw_vds_v = max(xmsw_vds_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(in_{$inst})))
  let xmsw_vgs_v = max(xmsw_vgs_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(top_{$inst})))
  let xmsw_vgd_v = max(xmsw_vgd_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(vss)))
  let xmsw_vgb_v = max(xmsw_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.feed)-v(vdd)))
  let xmenable_vds_v = max(xmenable_vds_v, peak)
  let peak = vecmax(abs(v(pd)-v(vdd)))
  let xmenable_vgs_v = max(xmenable_vgs_v, peak)
  let peak = vecmax(abs(v(pd)-v(x{$inst}.feed)))
  let xmenable_vgd_v = max(xmenable_vgd_v, peak)
  let peak = vecmax(abs(v(pd)-v(vdd)))
  let xmenable_vgb_v = max(xmenable_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.boost)-v(x{$inst}.feed)))
  let xmcharge_vds_v = max(xmcharge_vds_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(x{$inst}.feed)))
  let xmcharge_vgs_v = max(xmcharge_vgs_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(x{$inst}.boost)))
  let xmcharge_vgd_v = max(xmcharge_vgd_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(x{$inst}.boost)))
  let xmcharge_vgb_v = max(xmcharge_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.base)-v(vss)))
  let xmreset_vds_v = max(xmreset_vds_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(vss)))
  let xmreset_vgs_v = max(xmreset_vgs_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(x{$inst}.base)))
  let xmreset_vgd_v = max(xmreset_vgd_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(vss)))
  let xmreset_vgb_v = max(xmreset_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(x{$inst}.boost)))
  let xmlift_vds_v = max(xmlift_vds_v, peak)
  let peak = vecmax(abs(v(x{$inst}.lift)-v(x{$inst}.boost)))
  let xmlift_vgs_v = max(xmlift_vgs_v, peak)
  let peak = vecmax(abs(v(x{$inst}.lift)-v(x{$inst}.gate)))
  let xmlift_vgd_v = max(xmlift_vgd_v, peak)
  let peak = vecmax(abs(v(x{$inst}.lift)-v(x{$inst}.boost)))
  let xmlift_vgb_v = max(xmlift_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.base)-v(in_{$inst})))
  let xmbase_vds_v = max(xmbase_vds_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(in_{$inst})))
  let xmbase_vgs_v = max(xmbase_vgs_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(x{$inst}.base)))
  let xmbase_vgd_v = max(xmbase_vgd_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(vss)))
  let xmbase_vgb_v = max(xmbase_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.lift)-v(x{$inst}.base)))
  let xmstart_vds_v = max(xmstart_vds_v, peak)
  let peak = vecmax(abs(v(smp_{$inst})-v(x{$inst}.base)))
  let xmstart_vgs_v = max(xmstart_vgs_v, peak)
  let peak = vecmax(abs(v(smp_{$inst})-v(x{$inst}.lift)))
  let xmstart_vgd_v = max(xmstart_vgd_v, peak)
  let peak = vecmax(abs(v(smp_{$inst})-v(vss)))
  let xmstart_vgb_v = max(xmstart_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.lift)-v(x{$inst}.base)))
  let xmfollow_vds_v = max(xmfollow_vds_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(x{$inst}.base)))
  let xmfollow_vgs_v = max(xmfollow_vgs_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(x{$inst}.lift)))
  let xmfollow_vgd_v = max(xmfollow_vgd_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(vss)))
  let xmfollow_vgb_v = max(xmfollow_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.lift)-v(vdd)))
  let xmrelease_vds_v = max(xmrelease_vds_v, peak)
  let peak = vecmax(abs(v(smp_{$inst})-v(vdd)))
  let xmrelease_vgs_v = max(xmrelease_vgs_v, peak)
  let peak = vecmax(abs(v(smp_{$inst})-v(x{$inst}.lift)))
  let xmrelease_vgd_v = max(xmrelease_vgd_v, peak)
  let peak = vecmax(abs(v(smp_{$inst})-v(vdd)))
  let xmrelease_vgb_v = max(xmrelease_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.gate)-v(x{$inst}.tail)))
  let xmcascode_vds_v = max(xmcascode_vds_v, peak)
  let peak = vecmax(abs(v(vdd)-v(x{$inst}.tail)))
  let xmcascode_vgs_v = max(xmcascode_vgs_v, peak)
  let peak = vecmax(abs(v(vdd)-v(x{$inst}.gate)))
  let xmcascode_vgd_v = max(xmcascode_vgd_v, peak)
  let peak = vecmax(abs(v(vdd)-v(vss)))
  let xmcascode_vgb_v = max(xmcascode_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.tail)-v(vss)))
  let xmoff_vds_v = max(xmoff_vds_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(vss)))
  let xmoff_vgs_v = max(xmoff_vgs_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(x{$inst}.tail)))
  let xmoff_vgd_v = max(xmoff_vgd_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(vss)))
  let xmoff_vgb_v = max(xmoff_vgb_v, peak)
  let peak = vecmax(abs(v(x{$inst}.tail)-v(vdd)))
  let xmpark_vds_v = max(xmpark_vds_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(vdd)))
  let xmpark_vgs_v = max(xmpark_vgs_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(x{$inst}.tail)))
  let xmpark_vgd_v = max(xmpark_vgd_v, peak)
  let peak = vecmax(abs(v(smpb_{$inst})-v(vdd)))
  let xmpark_vgb_v = max(xmpark_vgb_v, peak)
end

* worst over devices, gate to bulk of the switch apart
let vds_max_v = 0
let vgs_max_v = 0
let vgd_max_v = 0
let vgb_max_v = 0
let vds_max_v = max(vds_max_v, xmsw_vds_v)
let vgs_max_v = max(vgs_max_v, xmsw_vgs_v)
let vgd_max_v = max(vgd_max_v, xmsw_vgd_v)
let vds_max_v = max(vds_max_v, xmenable_vds_v)
let vgs_max_v = max(vgs_max_v, xmenable_vgs_v)
let vgd_max_v = max(vgd_max_v, xmenable_vgd_v)
let vgb_max_v = max(vgb_max_v, xmenable_vgb_v)
let vds_max_v = max(vds_max_v, xmcharge_vds_v)
let vgs_max_v = max(vgs_max_v, xmcharge_vgs_v)
let vgd_max_v = max(vgd_max_v, xmcharge_vgd_v)
let vgb_max_v = max(vgb_max_v, xmcharge_vgb_v)
let vds_max_v = max(vds_max_v, xmreset_vds_v)
let vgs_max_v = max(vgs_max_v, xmreset_vgs_v)
let vgd_max_v = max(vgd_max_v, xmreset_vgd_v)
let vgb_max_v = max(vgb_max_v, xmreset_vgb_v)
let vds_max_v = max(vds_max_v, xmlift_vds_v)
let vgs_max_v = max(vgs_max_v, xmlift_vgs_v)
let vgd_max_v = max(vgd_max_v, xmlift_vgd_v)
let vgb_max_v = max(vgb_max_v, xmlift_vgb_v)
let vds_max_v = max(vds_max_v, xmbase_vds_v)
let vgs_max_v = max(vgs_max_v, xmbase_vgs_v)
let vgd_max_v = max(vgd_max_v, xmbase_vgd_v)
let vgb_max_v = max(vgb_max_v, xmbase_vgb_v)
let vds_max_v = max(vds_max_v, xmstart_vds_v)
let vgs_max_v = max(vgs_max_v, xmstart_vgs_v)
let vgd_max_v = max(vgd_max_v, xmstart_vgd_v)
let vgb_max_v = max(vgb_max_v, xmstart_vgb_v)
let vds_max_v = max(vds_max_v, xmfollow_vds_v)
let vgs_max_v = max(vgs_max_v, xmfollow_vgs_v)
let vgd_max_v = max(vgd_max_v, xmfollow_vgd_v)
let vgb_max_v = max(vgb_max_v, xmfollow_vgb_v)
let vds_max_v = max(vds_max_v, xmrelease_vds_v)
let vgs_max_v = max(vgs_max_v, xmrelease_vgs_v)
let vgd_max_v = max(vgd_max_v, xmrelease_vgd_v)
let vgb_max_v = max(vgb_max_v, xmrelease_vgb_v)
let vds_max_v = max(vds_max_v, xmcascode_vds_v)
let vgs_max_v = max(vgs_max_v, xmcascode_vgs_v)
let vgd_max_v = max(vgd_max_v, xmcascode_vgd_v)
let vgb_max_v = max(vgb_max_v, xmcascode_vgb_v)
let vds_max_v = max(vds_max_v, xmoff_vds_v)
let vgs_max_v = max(vgs_max_v, xmoff_vgs_v)
let vgd_max_v = max(vgd_max_v, xmoff_vgd_v)
let vgb_max_v = max(vgb_max_v, xmoff_vgb_v)
let vds_max_v = max(vds_max_v, xmpark_vds_v)
let vgs_max_v = max(vgs_max_v, xmpark_vgs_v)
let vgd_max_v = max(vgd_max_v, xmpark_vgd_v)
let vgb_max_v = max(vgb_max_v, xmpark_vgb_v)
let switch_vgb_v = xmsw_vgb_v

print xmsw_vds_v xmsw_vgs_v xmsw_vgd_v xmsw_vgb_v
print xmenable_vds_v xmenable_vgs_v xmenable_vgd_v xmenable_vgb_v
print xmcharge_vds_v xmcharge_vgs_v xmcharge_vgd_v xmcharge_vgb_v
print xmreset_vds_v xmreset_vgs_v xmreset_vgd_v xmreset_vgb_v
print xmlift_vds_v xmlift_vgs_v xmlift_vgd_v xmlift_vgb_v
print xmbase_vds_v xmbase_vgs_v xmbase_vgd_v xmbase_vgb_v
print xmstart_vds_v xmstart_vgs_v xmstart_vgd_v xmstart_vgb_v
print xmfollow_vds_v xmfollow_vgs_v xmfollow_vgd_v xmfollow_vgb_v
print xmrelease_vds_v xmrelease_vgs_v xmrelease_vgd_v xmrelease_vgb_v
print xmcascode_vds_v xmcascode_vgs_v xmcascode_vgd_v xmcascode_vgb_v
print xmoff_vds_v xmoff_vgs_v xmoff_vgd_v xmoff_vgb_v
print xmpark_vds_v xmpark_vgs_v xmpark_vgd_v xmpark_vgb_v
print vds_max_v vgs_max_v vgd_max_v vgb_max_v switch_vgb_v
.endc
.end

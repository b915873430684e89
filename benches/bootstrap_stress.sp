bootstrap switch terminal voltages

.param period=40n fin={7/16*25meg} lag=80p
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_source 0 0
rpd pd_source pd 100

* clocks through the buffer's output resistance
* smp follows smpb by one inverter, as in clockgen
vsmpb smpb_source 0 pulse({vdd} 0 30n 100p 100p 9.9n {period})
vsmp smp_source 0 pulse(0 {vdd} {30n+lag} 100p 100p 9.9n {period})

* full-scale sine and both ends of the range
vsine sine_source 0 sin(0.5 0.5 {fin})
vhigh high_source 0 1.0
vlow low_source 0 0

* each top plate carries its DAC array and the wiring to it
rsine sine_source in_sine 50
rsmpsine smp_source smp_sine 100
rsmpbsine smpb_source smpb_sine 100
xsine in_sine top_sine smp_sine smpb_sine pd vdd vss bootstrap
xcsine top_sine vss cap_cmim w=44.3u l=44.3u
xwsine top_sine vss cparasitic c=45f

rhigh high_source in_high 50
rsmphigh smp_source smp_high 100
rsmpbhigh smpb_source smpb_high 100
xhigh in_high top_high smp_high smpb_high pd vdd vss bootstrap
xchigh top_high vss cap_cmim w=44.3u l=44.3u
xwhigh top_high vss cparasitic c=45f

rlow low_source in_low 50
rsmplow smp_source smp_low 100
rsmpblow smpb_source smpb_low 100
xlow in_low top_low smp_low smpb_low pd vdd vss bootstrap
xclow top_low vss cap_cmim w=44.3u l=44.3u
xwlow top_low vss cparasitic c=45f

.control
foreach case sine high low
  save in_{$case} top_{$case} smp_{$case} smpb_{$case}
  save x{$case}.gate x{$case}.boost x{$case}.base x{$case}.lift x{$case}.feed x{$case}.tail
end
save pd vdd vss
tran 10p 680n 0 20p
write stress.raw
.endc
.end

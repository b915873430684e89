zanvik recovery from power-down, PD falling in mid-hold and 0.1 ns before sampling ends

.param trim=16 period=40n vin=0.3137
.param fall1=25n rise1=205n fall2=249.9n

vinp inp_src 0 {vcm+vin/2}
vinn inn_src 0 {vcm-vin/2}
vpd pd_src 0 pwl(0 {vdd} {fall1} {vdd} {fall1+100p} 0 {rise1} 0 {rise1+100p} {vdd} {fall2-100p} {vdd} {fall2} 0)
.include benches/harness.inc
.include benches/trim_static.inc

.tran 50p 401n
.save v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pd)

.control
run
linearize
wrdata pd_wave.txt v(clks) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pd)
.endc
.end

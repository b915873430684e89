sar_logic cosim testbench
.include $ROOT/circuits/sar_logic.spice

vdd vdd 0 {vdd}
vss vss 0 0

* stimulus through 100 ohm, 100 ps edges
vpd pd_src 0 pwl(0n {1*vdd} 4n {1*vdd} 4.1n 0 102n 0 102.1n {1*vdd})
vsmp smp_src 0 pwl(0n 0 5n 0 5.1n {1*vdd} 15n {1*vdd} 15.1n 0 45n 0 45.1n {1*vdd} 
+ 55n {1*vdd} 55.1n 0 85n 0 85.1n {1*vdd} 95n {1*vdd} 95.1n 0)
vrdy rdy_src 0 pwl(0n 0 15.7n 0 15.8n {1*vdd} 16.6n {1*vdd} 16.7n 0 17.7n 0 
+ 17.8n {1*vdd} 18.6n {1*vdd} 18.7n 0 19.7n 0 19.8n {1*vdd} 20.6n {1*vdd} 20.7n 0 
+ 21.7n 0 21.8n {1*vdd} 22.6n {1*vdd} 22.7n 0 23.7n 0 23.8n {1*vdd} 24.6n {1*vdd} 
+ 24.7n 0 25.7n 0 25.8n {1*vdd} 26.6n {1*vdd} 26.7n 0 27.7n 0 27.8n {1*vdd} 
+ 28.6n {1*vdd} 28.7n 0 29.7n 0 29.8n {1*vdd} 30.6n {1*vdd} 30.7n 0 31.7n 0 
+ 31.8n {1*vdd} 32.6n {1*vdd} 32.7n 0 33.7n 0 33.8n {1*vdd} 34.6n {1*vdd} 34.7n 0 
+ 55.7n 0 55.8n {1*vdd} 56.6n {1*vdd} 56.7n 0 57.7n 0 57.8n {1*vdd} 58.6n {1*vdd} 
+ 58.7n 0 59.7n 0 59.8n {1*vdd} 60.6n {1*vdd} 60.7n 0 61.7n 0 61.8n {1*vdd} 
+ 62.6n {1*vdd} 62.7n 0 63.7n 0 63.8n {1*vdd} 64.6n {1*vdd} 64.7n 0 65.7n 0 
+ 65.8n {1*vdd} 66.6n {1*vdd} 66.7n 0 67.7n 0 67.8n {1*vdd} 68.6n {1*vdd} 68.7n 0 
+ 69.7n 0 69.8n {1*vdd} 70.6n {1*vdd} 70.7n 0 71.7n 0 71.8n {1*vdd} 72.6n {1*vdd} 
+ 72.7n 0 73.7n 0 73.8n {1*vdd} 74.6n {1*vdd} 74.7n 0 95.7n 0 95.8n {1*vdd} 
+ 96.6n {1*vdd} 96.7n 0 97.7n 0 97.8n {1*vdd} 98.6n {1*vdd} 98.7n 0 99.7n 0 
+ 99.8n {1*vdd} 100.6n {1*vdd} 100.7n 0)
vq q_src 0 pwl(0n 0 15.3n 0 15.4n {1*vdd} 17.3n {1*vdd} 17.4n 0 19.3n 0 19.4n {1*vdd} 
+ 21.3n {1*vdd} 21.4n {1*vdd} 23.3n {1*vdd} 23.4n 0 25.3n 0 25.4n 0 27.3n 0 
+ 27.4n {1*vdd} 29.3n {1*vdd} 29.4n {1*vdd} 31.3n {1*vdd} 31.4n {1*vdd} 33.3n {1*vdd} 
+ 33.4n 0 55.3n 0 55.4n 0 57.3n 0 57.4n {1*vdd} 59.3n {1*vdd} 59.4n 0 61.3n 0 61.4n 0 
+ 63.3n 0 63.4n {1*vdd} 65.3n {1*vdd} 65.4n {1*vdd} 67.3n {1*vdd} 67.4n 0 69.3n 0 
+ 69.4n 0 71.3n 0 71.4n 0 73.3n 0 73.4n {1*vdd} 95.3n {1*vdd} 95.4n {1*vdd} 
+ 97.3n {1*vdd} 97.4n 0 99.3n 0 99.4n {1*vdd})
rpd pd_src pd 100
rsmp smp_src smp 100
rrdy rdy_src rdy 100
rq q_src q 100

xdut q rdy smp pd p_a8 p_a7 p_b8 p_b7 p_up6 p_dn6 p_up5 p_dn5 p_up4 p_dn4 p_up3 p_dn3 p_up2
+ p_dn2 p_upa1 p_dna1 p_upb1 p_dnb1 n_a8 n_a7 n_b8 n_b7 n_up6 n_dn6 n_up5 n_dn5 n_up4 n_dn4
+ n_up3 n_dn3 n_up2 n_dn2 n_upa1 n_dna1 n_upb1 n_dnb1 long done d0 d1 d2 d3 d4 d5 d6 d7 d8
+ d9 dready vdd vss sar_logic

* rdy to the first control edge, and that edge's 90 to 10 % fall
.meas tran sar_clock_to_out trig v(rdy) val={vdd/2} rise=1 targ v(p_a8) val={vdd/2} fall=1
.meas tran sar_out_edge trig v(p_a8) val={0.9*vdd} fall=1 targ v(p_a8) val={0.1*vdd} fall=1

* tenth rdy to the clock stop, which comes from the output register's clock
.meas tran sar_clock_to_done trig v(rdy) val={vdd/2} rise=10 targ v(done) val={vdd/2} rise=1

.control
tran 10p 105n
linearize
let step = 10p

* control, long, done and DONE against the switching table, h for high
* patterns 1011001110 and 0100110001, then three decisions and pd
compose times values 14.1n 17.2n 19.2n 21.2n 23.2n 25.2n 27.2n 29.2n 31.2n 33.2n 35.2n 54.1n 57.2n 59.2n 61.2n 63.2n 65.2n 67.2n 69.2n 71.2n 73.2n 75.2n 94.1n 97.2n 99.2n 101.2n 103.5n
set names = ( p_a8 p_a7 p_b8 p_b7 p_up6 p_dn6 p_up5 p_dn5 p_up4 p_dn4 p_up3 p_dn3 p_up2 p_dn2 p_upa1 p_dna1 p_upb1 p_dnb1 n_a8 n_a7 n_b8 n_b7 n_up6 n_dn6 n_up5 n_dn5 n_up4 n_dn4 n_up3 n_dn3 n_up2 n_dn2 n_upa1 n_dna1 n_upb1 n_dnb1 long done dready )
set rows = (
+ hhllllllllllllllllhhllllllllllllllllhll
+ lhllllllllllllllllhhhlllllllllllllllhll
+ lhlhllllllllllllllhlhlllllllllllllllhll
+ lhlhlhllllllllllllhlhlhllllllllllllllll
+ lhlhlhlhllllllllllhlhlhlhllllllllllllll
+ lhlhlhlhhlllllllllhlhlhlhllhlllllllllll
+ lhlhlhlhhlhlllllllhlhlhlhllhlhlllllllll
+ lhlhlhlhhlhllhllllhlhlhlhllhlhhllllllll
+ lhlhlhlhhlhllhlhllhlhlhlhllhlhhlhllllll
+ lhlhlhlhhlhllhlhlhhlhlhlhllhlhhlhllllll
+ lhlhlhlhhlhllhlhlhhlhlhlhllhlhhlhllllhh
+ hhllllllllllllllllhhllllllllllllllllhll
+ hhhllllllllllllllllhllllllllllllllllhll
+ hlhllllllllllllllllhlhllllllllllllllhll
+ hlhlhllllllllllllllhlhlhlllllllllllllll
+ hlhlhlhllllllllllllhlhlhlhlllllllllllll
+ hlhlhlhllhlllllllllhlhlhlhhllllllllllll
+ hlhlhlhllhlhlllllllhlhlhlhhlhllllllllll
+ hlhlhlhllhlhhllllllhlhlhlhhlhllhlllllll
+ hlhlhlhllhlhhlhllllhlhlhlhhlhllhlhlllll
+ hlhlhlhllhlhhlhlhllhlhlhlhhlhllhlhlllll
+ hlhlhlhllhlhhlhlhllhlhlhlhhlhllhlhlllhh
+ hhllllllllllllllllhhllllllllllllllllhll
+ lhllllllllllllllllhhhlllllllllllllllhll
+ lhlhllllllllllllllhlhlllllllllllllllhll
+ lhlhlhllllllllllllhlhlhllllllllllllllll
+ hhllllllllllllllllhhllllllllllllllllhll
+ )
let errors = 0
let sample = 0
foreach row $rows
  let index = floor(times[sample] / step + 0.5)
  let bit = 0
  foreach name $names
    strslice letter "$row" $&bit 1
    strcmp other "$letter" "h"
    let want = 1
    if $other ne 0
      let want = 0
    end
    let wave = v($name)
    let level = wave[index] gt v(vdd)[index] / 2
    if level ne want
      let errors = errors + 1
      echo mismatch $name in sample $&sample
    end
    let bit = bit + 1
  end
  let sample = sample + 1
end
echo "ctrl_errors = $&errors"

* output code at the end of each conversion, while tracking and in pd
compose code_times values 44n 50n 80n 104n
set code_names = ( code_first code_held code_second code_pd )
let sample = 0
foreach label $code_names
  let index = floor(code_times[sample] / step + 0.5)
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let wave = v(d$bit)
    let code = code + weight * (wave[index] gt v(vdd)[index] / 2)
    let weight = 2 * weight
  end
  echo "$label = $&code"
  let wave = v(dready)
  let flag = wave[index] gt v(vdd)[index] / 2
  echo "dready_at_$label = $&flag"
  let sample = sample + 1
end
.endc
.end

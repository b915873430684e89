.subckt bootstrap vin top smp smpb pd vdd vss

* sampling switch
* 14 um balances ron at slow_cold against hold leakage at fast_hot, and 0.13 um leaks least in this kit
xmsw top gate vin vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u

* boost capacitor, 0.49 pF, sized for ron at slow_cold
xcb boost base cap_cmim w=18u l=18u

* recharge during hold, gated by pd
xmenable feed pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcharge boost gate feed boost sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmreset base smpb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost path while tracking
xmlift gate lift boost boost sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbase base gate vin vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmstart lift smp base vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfollow lift gate base vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrelease lift smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* raises lift as soon as smpb rises, ahead of smp, so the falling switch gate
* cannot drag lift below ground and overstress the release device
xmraise vdd smpb lift vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate discharge through a cascode
* wide because the turn-off slope sets the signal-dependent sampling instant
xmcascode gate vdd tail vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmoff tail smpb vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* the park device also precharges the gate from vdd, which keeps the bottom plate from going below ground
xmpark tail smpb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 20 fF from the gate to the cascode source makes the gate follow the source down at hold start,
* which keeps the cascode under 1.5 V without slowing the discharge
xcouple gate tail cap_cmim w=3.6u l=3.6u

* wiring
xwgate gate vss cparasitic c=4f
xwboost boost vss cparasitic c=3f
xwbase base vss cparasitic c=3f
xwlift lift vss cparasitic c=1f
.ends

.subckt comparator inp inn clk q rdy trim4 trim3 trim2 trim1 trim0 vdd vss

* tail and input pair
* tail wide enough that the pair, not the switch, sets the current at slow_cold
xtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* nmos pair decided 1 mV in 0.76 ns against 1.35 ns for the same pmos pair at slow_cold.
* 3.1 um2 a side for a pelgrom sigma near 3.1 mV, more would pass the input capacitance budget
xinp1 intp inp tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinp2 intp inp tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinp3 intp inp tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn1 intn inn tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn2 intn inn tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn3 intn inn tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch, nmos wider for regeneration under vthn + vthp
xlatchnp outp outn intp vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlatchnn outn outp intn vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlatchpp outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchpn outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge, small on the integrating nodes to keep their load down
xresetop outp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xreseton outn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xresetip intp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xresetin intn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim array on intp
* each unit is a minimum pmos switch whose open drain and channel make the capacitor.
* pmos passes the precharge level, so a unit acts from the start of integration.
* a low trim bit connects its units, so intp carries 31 - code units.
xtrimp0_1 trimp0_1 trim0 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp1_1 trimp1_1 trim1 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp1_2 trimp1_2 trim1 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp2_1 trimp2_1 trim2 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp2_2 trimp2_2 trim2 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp2_3 trimp2_3 trim2 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp2_4 trimp2_4 trim2 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp3_1 trimp3_1 trim3 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp3_2 trimp3_2 trim3 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp3_3 trimp3_3 trim3 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp3_4 trimp3_4 trim3 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp3_5 trimp3_5 trim3 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp3_6 trimp3_6 trim3 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp3_7 trimp3_7 trim3 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp3_8 trimp3_8 trim3 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_1 trimp4_1 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_2 trimp4_2 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_3 trimp4_3 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_4 trimp4_4 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_5 trimp4_5 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_6 trimp4_6 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_7 trimp4_7 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_8 trimp4_8 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_9 trimp4_9 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_10 trimp4_10 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_11 trimp4_11 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_12 trimp4_12 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_13 trimp4_13 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_14 trimp4_14 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_15 trimp4_15 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp4_16 trimp4_16 trim4 intp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* matching array on intn, fixed at code 16
xtrimn0_1 trimn0_1 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn1_1 trimn1_1 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn1_2 trimn1_2 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn2_1 trimn2_1 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn2_2 trimn2_2 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn2_3 trimn2_3 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn2_4 trimn2_4 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn3_1 trimn3_1 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn3_2 trimn3_2 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn3_3 trimn3_3 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn3_4 trimn3_4 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn3_5 trimn3_5 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn3_6 trimn3_6 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn3_7 trimn3_7 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn3_8 trimn3_8 vss intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_1 trimn4_1 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_2 trimn4_2 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_3 trimn4_3 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_4 trimn4_4 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_5 trimn4_5 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_6 trimn4_6 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_7 trimn4_7 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_8 trimn4_8 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_9 trimn4_9 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_10 trimn4_10 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_11 trimn4_11 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_12 trimn4_12 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_13 trimn4_13 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_14 trimn4_14 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_15 trimn4_15 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn4_16 trimn4_16 vdd intn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters
* Identical inverters isolate outp and outn from the latch, whose load would otherwise depend on
* the stored q and its floating stack nodes and give a state-dependent offset of 1 to 5 mV.
xsetp set outp vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xsetn set outp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclearp clear outn vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xclearn clear outn vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* nor latch, holds through reset
xqbarp1 qbar1 set vdd vdd sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xqbarp2 qbar q qbar1 vdd sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xqbarn1 qbar set vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xqbarn2 qbar q vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xqp1 q1 clear vdd vdd sg13_lv_pmos w=3.20u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xqp2 q qbar q1 vdd sg13_lv_pmos w=3.20u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xqn1 q clear vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xqn2 q qbar vss vss sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ready detector
* rdy = set and q, or clear and qbar, so it waits until the latch agrees with the decision
* and q is settled ahead of rdy whatever its old value was.
xreadyp1 ready1 set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreadyp2 ready1 q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreadyp3 readyb clear ready1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreadyp4 readyb qbar ready1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreadyn1 readyb set ready2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xreadyn2 ready2 q vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xreadyn3 readyb clear ready3 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xreadyn4 ready3 qbar vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* rdy driver for clockgen and the register clock
xrdyp rdy readyb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdyn rdy readyb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wiring estimate
xwintp intp vss cparasitic c=1f
xwintn intn vss cparasitic c=1f
xwoutp outp vss cparasitic c=1f
xwoutn outn vss cparasitic c=1f
.ends comparator

.subckt comparator inp inn clk trimen q rdy trim4 trim3 trim2 trim1 trim0 vref vdd vss

* tail and input pair
* tail wide enough that the pair, not the switch, sets the current at slow_cold
xtail tail clk vss vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* nmos pair decided 1 mV in 0.76 ns against 1.35 ns for the same pmos pair at slow_cold.
* 3.1 um2 a side for a pelgrom sigma near 3.1 mV, more would pass the input capacitance budget
xinp1 intp inp tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinp2 intp inp tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinp3 intp inp tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn1 intn inn tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn2 intn inn tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinn3 intn inn tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch, nmos wider for regeneration under vthn + vthp
xlatchnp outp outn intp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlatchnn outn outp intn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlatchpp outp outn vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xlatchpn outn outp vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* precharge, small on the integrating nodes to keep their load down
xresetop outp clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xreseton outn clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xresetip intp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xresetin intn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* offset trim on the top plates
* bit k has 2^k minimum mim units on each input. p takes the units of the code and n those
* of 31 - code, and the bottom plates step from vss to vref when trimen rises, so the shift is
* a ratio of mim capacitances and does not follow the pair's id/gm.
xtrimenp trimenb trimen vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtrimenn trimenb trimen vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* plate drivers sized for each plate's units and its 7 to 10 fF of drawn wiring, so that every bit
* settles within the start delay at slow_cold
* bit 4, 16 units a side
xtrimb4p trimb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimb4n trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrivep4pa drivep4 trimenb vref vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdrivep4pb platep4 trimb4 drivep4 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdrivep4na platep4 trimenb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrivep4nb platep4 trimb4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrimp4_0 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_1 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_2 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_3 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_4 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_5 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_6 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_7 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_8 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_9 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_10 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_11 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_12 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_13 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_14 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp4_15 inp platep4 cap_cmim w=1.14u l=1.145u mm_ok=1
xdriven4pa driven4 trimenb vref vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdriven4pb platen4 trim4 driven4 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdriven4na platen4 trimenb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdriven4nb platen4 trim4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrimn4_0 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_1 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_2 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_3 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_4 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_5 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_6 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_7 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_8 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_9 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_10 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_11 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_12 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_13 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_14 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn4_15 inn platen4 cap_cmim w=1.14u l=1.145u mm_ok=1

* bit 3, 8 units a side
xtrimb3p trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimb3n trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrivep3pa drivep3 trimenb vref vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrivep3pb platep3 trimb3 drivep3 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrivep3na platep3 trimenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrivep3nb platep3 trimb3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrimp3_0 inp platep3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp3_1 inp platep3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp3_2 inp platep3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp3_3 inp platep3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp3_4 inp platep3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp3_5 inp platep3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp3_6 inp platep3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp3_7 inp platep3 cap_cmim w=1.14u l=1.145u mm_ok=1
xdriven3pa driven3 trimenb vref vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdriven3pb platen3 trim3 driven3 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdriven3na platen3 trimenb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdriven3nb platen3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrimn3_0 inn platen3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn3_1 inn platen3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn3_2 inn platen3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn3_3 inn platen3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn3_4 inn platen3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn3_5 inn platen3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn3_6 inn platen3 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn3_7 inn platen3 cap_cmim w=1.14u l=1.145u mm_ok=1

* bit 2, 4 units a side
xtrimb2p trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimb2n trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrivep2pa drivep2 trimenb vref vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdrivep2pb platep2 trimb2 drivep2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdrivep2na platep2 trimenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrivep2nb platep2 trimb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp2_0 inp platep2 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp2_1 inp platep2 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp2_2 inp platep2 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp2_3 inp platep2 cap_cmim w=1.14u l=1.145u mm_ok=1
xdriven2pa driven2 trimenb vref vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdriven2pb platen2 trim2 driven2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdriven2na platen2 trimenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdriven2nb platen2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn2_0 inn platen2 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn2_1 inn platen2 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn2_2 inn platen2 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn2_3 inn platen2 cap_cmim w=1.14u l=1.145u mm_ok=1

* bit 1, 2 units a side
xtrimb1p trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimb1n trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrivep1pa drivep1 trimenb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrivep1pb platep1 trimb1 drivep1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrivep1na platep1 trimenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrivep1nb platep1 trimb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp1_0 inp platep1 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimp1_1 inp platep1 cap_cmim w=1.14u l=1.145u mm_ok=1
xdriven1pa driven1 trimenb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdriven1pb platen1 trim1 driven1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdriven1na platen1 trimenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdriven1nb platen1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn1_0 inn platen1 cap_cmim w=1.14u l=1.145u mm_ok=1
xtrimn1_1 inn platen1 cap_cmim w=1.14u l=1.145u mm_ok=1

* bit 0, 1 units a side
xtrimb0p trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrimb0n trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrivep0pa drivep0 trimenb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrivep0pb platep0 trimb0 drivep0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrivep0na platep0 trimenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrivep0nb platep0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimp0_0 inp platep0 cap_cmim w=1.14u l=1.145u mm_ok=1
xdriven0pa driven0 trimenb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdriven0pb platen0 trim0 driven0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdriven0na platen0 trimenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdriven0nb platen0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrimn0_0 inn platen0 cap_cmim w=1.14u l=1.145u mm_ok=1
* output inverters
* Identical inverters isolate outp and outn from the latch, whose load would otherwise depend on
* the stored q and its floating stack nodes and give a state-dependent offset of 1 to 5 mV.
xsetp set outp vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xsetn set outp vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xclearp clear outn vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xclearn clear outn vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* nor latch, holds through reset
xqbarp1 qbar1 set vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xqbarp2 qbar q qbar1 vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xqbarn1 qbar set vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xqbarn2 qbar q vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xqp1 q1 clear vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xqp2 q qbar q1 vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xqn1 q clear vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xqn2 q qbar vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* ready detector
* rdy = set and q, or clear and qbar, so it waits until the latch agrees with the decision
* and q is settled ahead of rdy whatever its old value was.
xreadyp1 ready1 set vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreadyp2 ready1 q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreadyp3 readyb clear ready1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreadyp4 readyb qbar ready1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreadyn1 readyb set ready2 vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xreadyn2 ready2 q vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xreadyn3 readyb clear ready3 vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xreadyn4 ready3 qbar vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* rdy driver for clockgen and the register clock
xrdyp rdy readyb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrdyn rdy readyb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends comparator

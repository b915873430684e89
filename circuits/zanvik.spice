.subckt zanvik vinp vinn vref vcm clks pd trim4 trim3 trim2 trim1 trim0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss

* clock and sampling
xclock clks pd rdy ack stop long smp smpb trimen clkc vdd vss clockgen
xbootp vinp topp smp smpb pd vdd vss bootstrap
xbootn vinn topn smp smpb pd vdd vss bootstrap

* capacitor arrays
xdacp topp p_a8 p_a7 p_b8 p_b7 p_up6 p_dn6 p_up5 p_dn5 p_up4 p_dn4 p_up3 p_dn3 p_up2 p_dn2 p_upa1 p_dna1 p_upb1 p_dnb1 pd vref vcm vdd vss cdac
xdacn topn n_a8 n_a7 n_b8 n_b7 n_up6 n_dn6 n_up5 n_dn5 n_up4 n_dn4 n_up3 n_dn3 n_up2 n_dn2 n_upa1 n_dna1 n_upb1 n_dnb1 pd vref vcm vdd vss cdac

* decision
xcomp topp topn clkc trimen q rdy trim4 trim3 trim2 trim1 trim0 vref vdd vss comparator

* register
xsar q rdy smp pd p_a8 p_a7 p_b8 p_b7 p_up6 p_dn6 p_up5 p_dn5 p_up4 p_dn4 p_up3 p_dn3 p_up2 p_dn2 p_upa1 p_dna1 p_upb1 p_dnb1 n_a8 n_a7 n_b8 n_b7 n_up6 n_dn6 n_up5 n_dn5 n_up4 n_dn4 n_up3 n_dn3 n_up2 n_dn2 n_upa1 n_dna1 n_upb1 n_dnb1 ack long stop d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 done vdd vss sar_logic

xdecap vdd vref vcm vss decap

* estimated wire loads
xwsmp smp vss cparasitic c=20f
xwsmpb smpb vss cparasitic c=20f
xwclkc clkc vss cparasitic c=5f
xwrdy rdy vss cparasitic c=5f
xwack ack vss cparasitic c=5f
xwq q vss cparasitic c=5f
xwtopp topp vss cparasitic c=5f
xwtopn topn vss cparasitic c=5f

.ends zanvik

* sar register, rtl/sar_logic.sv verilated and run by d_cosim
* both includes are built by make rtl delays and found through sourcepath
.include build/rtl/sar_delays.inc

.subckt sar_logic q rdy smp pd
+ p_a8 p_a7 p_b8 p_b7 p_up6 p_dn6 p_up5 p_dn5 p_up4 p_dn4 p_up3 p_dn3 p_up2 p_dn2
+ p_upa1 p_dna1 p_upb1 p_dnb1
+ n_a8 n_a7 n_b8 n_b7 n_up6 n_dn6 n_up5 n_dn5 n_up4 n_dn4 n_up3 n_dn3 n_up2 n_dn2
+ n_upa1 n_dna1 n_upb1 n_dnb1
+ long done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dready vdd vss

* output edge, the model's delay is set so that mid-swing of the dac controls
* falls at sar_tck_dac. long is late here by sar_tck_dac - sar_tck_long, which
* is harmless because clockgen reads it only after rdy falls.
.param sar_edge=80p
.include build/rtl/sar_logic_cosim.inc

* input loads, pin capacitance of the synthesised netlist plus wire
xwq q vss cparasitic c={sar_cin_q + 2f}
xwrdy rdy vss cparasitic c={sar_cin_rdy + 2f}
xwsmp smp vss cparasitic c={sar_cin_smp + 2f}
xwpd pd vss cparasitic c={sar_cin_pd + 2f}

* d_cosim takes the msb of each vector first
ain [%vd(pd vss) %vd(smp vss) %vd(rdy vss) %vd(q vss)] [r_pd r_smp r_rdy r_q] sar_in
.model sar_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

acore [r_pd r_smp r_rdy r_q]
+ [c_dready c_d9 c_d8 c_d7 c_d6 c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_done r_long
+ r_n_dnb1 r_n_upb1 r_n_dna1 r_n_upa1 r_n_dn2 r_n_up2 r_n_dn3 r_n_up3
+ r_n_dn4 r_n_up4 r_n_dn5 r_n_up5 r_n_dn6 r_n_up6 r_n_b7 r_n_b8 r_n_a7 r_n_a8
+ r_p_dnb1 r_p_upb1 r_p_dna1 r_p_upa1 r_p_dn2 r_p_up2 r_p_dn3 r_p_up3
+ r_p_dn4 r_p_up4 r_p_dn5 r_p_up5 r_p_dn6 r_p_up6 r_p_b7 r_p_b8 r_p_a7 r_p_a8]
+ sar_logic_core

* the code, DONE and done come from the tenth gated clock, later than the
* dac controls by the difference of the two clock paths
adready c_dready r_dready sar_code_delay
ad9 c_d9 r_d9 sar_code_delay
ad8 c_d8 r_d8 sar_code_delay
ad7 c_d7 r_d7 sar_code_delay
ad6 c_d6 r_d6 sar_code_delay
ad5 c_d5 r_d5 sar_code_delay
ad4 c_d4 r_d4 sar_code_delay
ad3 c_d3 r_d3 sar_code_delay
ad2 c_d2 r_d2 sar_code_delay
ad1 c_d1 r_d1 sar_code_delay
ad0 c_d0 r_d0 sar_code_delay
adone c_done r_done sar_code_delay
.model sar_code_delay d_buffer rise_delay={max(sar_tck_code - sar_tck_dac, 1p)}
+ fall_delay={max(sar_tck_code - sar_tck_dac, 1p)}

aout [r_dready r_d9 r_d8 r_d7 r_d6 r_d5 r_d4 r_d3 r_d2 r_d1 r_d0 r_done r_long
+ r_n_dnb1 r_n_upb1 r_n_dna1 r_n_upa1 r_n_dn2 r_n_up2 r_n_dn3 r_n_up3
+ r_n_dn4 r_n_up4 r_n_dn5 r_n_up5 r_n_dn6 r_n_up6 r_n_b7 r_n_b8 r_n_a7 r_n_a8
+ r_p_dnb1 r_p_upb1 r_p_dna1 r_p_upa1 r_p_dn2 r_p_up2 r_p_dn3 r_p_up3
+ r_p_dn4 r_p_up4 r_p_dn5 r_p_up5 r_p_dn6 r_p_up6 r_p_b7 r_p_b8 r_p_a7 r_p_a8]
+ [dready d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done long
+ n_dnb1 n_upb1 n_dna1 n_upa1 n_dn2 n_up2 n_dn3 n_up3
+ n_dn4 n_up4 n_dn5 n_up5 n_dn6 n_up6 n_b7 n_b8 n_a7 n_a8
+ p_dnb1 p_upb1 p_dna1 p_upa1 p_dn2 p_up2 p_dn3 p_up3
+ p_dn4 p_up4 p_dn5 p_up5 p_dn6 p_up6 p_b7 p_b8 p_a7 p_a8]
+ sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise={sar_edge} t_fall={sar_edge}
.ends sar_logic

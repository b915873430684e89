* sar register, rtl/sar_logic.sv verilated and run by d_cosim
* both includes are built by make rtl delays and found through sourcepath
.include build/rtl/sar_delays.inc

* verilated core, every output at the model card's delay
* the card times its outputs by sar_tck_dac, which this subcircuit takes as a parameter
.subckt sar_logic_core_timed r_pd r_smp r_rdy r_q
+ c_ack c_dready c_d9 c_d8 c_d7 c_d6 c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_done
+ c_long c_n_dnb1 c_n_upb1 c_n_dna1 c_n_upa1 c_n_dn2 c_n_up2 c_n_dn3 c_n_up3
+ c_n_dn4 c_n_up4 c_n_dn5 c_n_up5 c_n_dn6 c_n_up6 c_n_b7 c_n_b8 c_n_a7 c_n_a8
+ c_p_dnb1 c_p_upb1 c_p_dna1 c_p_upa1 c_p_dn2 c_p_up2 c_p_dn3 c_p_up3 c_p_dn4
+ c_p_up4 c_p_dn5 c_p_up5 c_p_dn6 c_p_up6 c_p_b7 c_p_b8 c_p_a7 c_p_a8
+ params: sar_tck_dac=0 sar_edge=80p
.include build/rtl/sar_logic_cosim.inc

* d_cosim takes the msb of each vector first
acore [r_pd r_smp r_rdy r_q]
+ [c_ack c_dready c_d9 c_d8 c_d7 c_d6 c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_done
+ c_long c_n_dnb1 c_n_upb1 c_n_dna1 c_n_upa1 c_n_dn2 c_n_up2 c_n_dn3 c_n_up3
+ c_n_dn4 c_n_up4 c_n_dn5 c_n_up5 c_n_dn6 c_n_up6 c_n_b7 c_n_b8 c_n_a7 c_n_a8
+ c_p_dnb1 c_p_upb1 c_p_dna1 c_p_upa1 c_p_dn2 c_p_up2 c_p_dn3 c_p_up3 c_p_dn4
+ c_p_up4 c_p_dn5 c_p_up5 c_p_dn6 c_p_up6 c_p_b7 c_p_b8 c_p_a7 c_p_a8]
+ sar_logic_core
.ends sar_logic_core_timed

.subckt sar_logic q rdy smp pd
+ p_a8 p_a7 p_b8 p_b7 p_up6 p_dn6 p_up5 p_dn5 p_up4 p_dn4 p_up3 p_dn3 p_up2 p_dn2
+ p_upa1 p_dna1 p_upb1 p_dnb1
+ n_a8 n_a7 n_b8 n_b7 n_up6 n_dn6 n_up5 n_dn5 n_up4 n_dn4 n_up3 n_dn3 n_up2 n_dn2
+ n_upa1 n_dna1 n_upb1 n_dnb1
+ ack long done d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dready vdd vss

* output edge and the earliest output
* the core puts every output's mid-swing at the earlier of ack and the dac controls,
* and each output's buffer below adds its own delay's difference to that
.param sar_edge=80p
.param sar_tck_first={min(sar_tck_ack, sar_tck_dac)}

* input loads, pin capacitance of the synthesised netlist plus wire
xwq q vss cparasitic c={sar_cin_q + 2f}
xwrdy rdy vss cparasitic c={sar_cin_rdy + 2f}
xwsmp smp vss cparasitic c={sar_cin_smp + 2f}
xwpd pd vss cparasitic c={sar_cin_pd + 2f}

ain [%vd(pd vss) %vd(smp vss) %vd(rdy vss) %vd(q vss)] [r_pd r_smp r_rdy r_q] sar_in
.model sar_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

xcore r_pd r_smp r_rdy r_q
+ c_ack c_dready c_d9 c_d8 c_d7 c_d6 c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_done
+ c_long c_n_dnb1 c_n_upb1 c_n_dna1 c_n_upa1 c_n_dn2 c_n_up2 c_n_dn3 c_n_up3
+ c_n_dn4 c_n_up4 c_n_dn5 c_n_up5 c_n_dn6 c_n_up6 c_n_b7 c_n_b8 c_n_a7 c_n_a8
+ c_p_dnb1 c_p_upb1 c_p_dna1 c_p_upa1 c_p_dn2 c_p_up2 c_p_dn3 c_p_up3 c_p_dn4
+ c_p_up4 c_p_dn5 c_p_up5 c_p_dn6 c_p_up6 c_p_b7 c_p_b8 c_p_a7 c_p_a8
+ sar_logic_core_timed sar_tck_dac={sar_tck_first} sar_edge={sar_edge}

* ack, its own delay
aack c_ack r_ack sar_ack_delay
.model sar_ack_delay d_buffer rise_delay={max(sar_tck_ack - sar_tck_first, 1p)}
+ fall_delay={max(sar_tck_ack - sar_tck_first, 1p)}

* dac controls
an_dnb1 c_n_dnb1 r_n_dnb1 sar_control_delay
an_upb1 c_n_upb1 r_n_upb1 sar_control_delay
an_dna1 c_n_dna1 r_n_dna1 sar_control_delay
an_upa1 c_n_upa1 r_n_upa1 sar_control_delay
an_dn2 c_n_dn2 r_n_dn2 sar_control_delay
an_up2 c_n_up2 r_n_up2 sar_control_delay
an_dn3 c_n_dn3 r_n_dn3 sar_control_delay
an_up3 c_n_up3 r_n_up3 sar_control_delay
an_dn4 c_n_dn4 r_n_dn4 sar_control_delay
an_up4 c_n_up4 r_n_up4 sar_control_delay
an_dn5 c_n_dn5 r_n_dn5 sar_control_delay
an_up5 c_n_up5 r_n_up5 sar_control_delay
an_dn6 c_n_dn6 r_n_dn6 sar_control_delay
an_up6 c_n_up6 r_n_up6 sar_control_delay
an_b7 c_n_b7 r_n_b7 sar_control_delay
an_b8 c_n_b8 r_n_b8 sar_control_delay
an_a7 c_n_a7 r_n_a7 sar_control_delay
an_a8 c_n_a8 r_n_a8 sar_control_delay
ap_dnb1 c_p_dnb1 r_p_dnb1 sar_control_delay
ap_upb1 c_p_upb1 r_p_upb1 sar_control_delay
ap_dna1 c_p_dna1 r_p_dna1 sar_control_delay
ap_upa1 c_p_upa1 r_p_upa1 sar_control_delay
ap_dn2 c_p_dn2 r_p_dn2 sar_control_delay
ap_up2 c_p_up2 r_p_up2 sar_control_delay
ap_dn3 c_p_dn3 r_p_dn3 sar_control_delay
ap_up3 c_p_up3 r_p_up3 sar_control_delay
ap_dn4 c_p_dn4 r_p_dn4 sar_control_delay
ap_up4 c_p_up4 r_p_up4 sar_control_delay
ap_dn5 c_p_dn5 r_p_dn5 sar_control_delay
ap_up5 c_p_up5 r_p_up5 sar_control_delay
ap_dn6 c_p_dn6 r_p_dn6 sar_control_delay
ap_up6 c_p_up6 r_p_up6 sar_control_delay
ap_b7 c_p_b7 r_p_b7 sar_control_delay
ap_b8 c_p_b8 r_p_b8 sar_control_delay
ap_a7 c_p_a7 r_p_a7 sar_control_delay
ap_a8 c_p_a8 r_p_a8 sar_control_delay
.model sar_control_delay d_buffer rise_delay={max(sar_tck_dac - sar_tck_first, 1p)}
+ fall_delay={max(sar_tck_dac - sar_tck_first, 1p)}

* long, taken by clockgen only as clkc rises
along c_long r_long sar_long_delay
.model sar_long_delay d_buffer rise_delay={max(sar_tck_long - sar_tck_first, 1p)}
+ fall_delay={max(sar_tck_long - sar_tck_first, 1p)}

* the code, DONE and done come from the tenth gated clock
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
.model sar_code_delay d_buffer rise_delay={max(sar_tck_code - sar_tck_first, 1p)}
+ fall_delay={max(sar_tck_code - sar_tck_first, 1p)}

aout [r_ack r_dready r_d9 r_d8 r_d7 r_d6 r_d5 r_d4 r_d3 r_d2 r_d1 r_d0 r_done
+ r_long r_n_dnb1 r_n_upb1 r_n_dna1 r_n_upa1 r_n_dn2 r_n_up2 r_n_dn3 r_n_up3
+ r_n_dn4 r_n_up4 r_n_dn5 r_n_up5 r_n_dn6 r_n_up6 r_n_b7 r_n_b8 r_n_a7 r_n_a8
+ r_p_dnb1 r_p_upb1 r_p_dna1 r_p_upa1 r_p_dn2 r_p_up2 r_p_dn3 r_p_up3 r_p_dn4
+ r_p_up4 r_p_dn5 r_p_up5 r_p_dn6 r_p_up6 r_p_b7 r_p_b8 r_p_a7 r_p_a8]
+ [ack dready d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done long n_dnb1 n_upb1 n_dna1
+ n_upa1 n_dn2 n_up2 n_dn3 n_up3 n_dn4 n_up4 n_dn5 n_up5 n_dn6 n_up6 n_b7 n_b8
+ n_a7 n_a8 p_dnb1 p_upb1 p_dna1 p_upa1 p_dn2 p_up2 p_dn3 p_up3 p_dn4 p_up4
+ p_dn5 p_up5 p_dn6 p_up6 p_b7 p_b8 p_a7 p_a8]
+ sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise={sar_edge} t_fall={sar_edge}
.ends sar_logic

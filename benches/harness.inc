* supplies through bond wires
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_w 0.5
lvdd vdd_w vdd 1n
vvref vref_src 0 {vref}
rvref vref_src vref_w 0.5
lvref vref_w vref 1n
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm_w 0.5
lvcm vcm_w vcm 1n

* sampling clock, 10 ns of tracking in each period
vclks clks_src 0 pulse({vdd} 0 10n 100p 100p {period-10.1n} {period})
rclks clks_src clks 100
rpd pd_src pd 100

* inputs through the source impedance
rinp inp_src vinp 50
rinn inn_src vinn 50

xdut vinp vinn vref vcm clks pd trim4 trim3 trim2 trim1 trim0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 zanvik
.include circuits/zanvik.spice
.include circuits/sar_logic.spice

* output loads
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 10f


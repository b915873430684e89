.subckt decap vdd vref vcm vss

* supply bank, 30 x 1.35 pF
* rsil of about 5.7 ohm, near sqrt(1 nH / 40 pF), sets a q of about 1 with the bond wire
xrsupply vdd supply_bank vss rsil w=4u l=2u
xcsupply1 supply_bank vss cap_cmim w=30u l=30u
xcsupply2 supply_bank vss cap_cmim w=30u l=30u
xcsupply3 supply_bank vss cap_cmim w=30u l=30u
xcsupply4 supply_bank vss cap_cmim w=30u l=30u
xcsupply5 supply_bank vss cap_cmim w=30u l=30u
xcsupply6 supply_bank vss cap_cmim w=30u l=30u
xcsupply7 supply_bank vss cap_cmim w=30u l=30u
xcsupply8 supply_bank vss cap_cmim w=30u l=30u
xcsupply9 supply_bank vss cap_cmim w=30u l=30u
xcsupply10 supply_bank vss cap_cmim w=30u l=30u
xcsupply11 supply_bank vss cap_cmim w=30u l=30u
xcsupply12 supply_bank vss cap_cmim w=30u l=30u
xcsupply13 supply_bank vss cap_cmim w=30u l=30u
xcsupply14 supply_bank vss cap_cmim w=30u l=30u
xcsupply15 supply_bank vss cap_cmim w=30u l=30u
xcsupply16 supply_bank vss cap_cmim w=30u l=30u
xcsupply17 supply_bank vss cap_cmim w=30u l=30u
xcsupply18 supply_bank vss cap_cmim w=30u l=30u
xcsupply19 supply_bank vss cap_cmim w=30u l=30u
xcsupply20 supply_bank vss cap_cmim w=30u l=30u
xcsupply21 supply_bank vss cap_cmim w=30u l=30u
xcsupply22 supply_bank vss cap_cmim w=30u l=30u
xcsupply23 supply_bank vss cap_cmim w=30u l=30u
xcsupply24 supply_bank vss cap_cmim w=30u l=30u
xcsupply25 supply_bank vss cap_cmim w=30u l=30u
xcsupply26 supply_bank vss cap_cmim w=30u l=30u
xcsupply27 supply_bank vss cap_cmim w=30u l=30u
xcsupply28 supply_bank vss cap_cmim w=30u l=30u
xcsupply29 supply_bank vss cap_cmim w=30u l=30u
xcsupply30 supply_bank vss cap_cmim w=30u l=30u

* reference bank, 11 x 1.35 pF
* about 8 ohm, near sqrt(1 nH / 15 pF)
xrref vref ref_bank vss rsil w=3u l=2u
xcref1 ref_bank vss cap_cmim w=30u l=30u
xcref2 ref_bank vss cap_cmim w=30u l=30u
xcref3 ref_bank vss cap_cmim w=30u l=30u
xcref4 ref_bank vss cap_cmim w=30u l=30u
xcref5 ref_bank vss cap_cmim w=30u l=30u
xcref6 ref_bank vss cap_cmim w=30u l=30u
xcref7 ref_bank vss cap_cmim w=30u l=30u
xcref8 ref_bank vss cap_cmim w=30u l=30u
xcref9 ref_bank vss cap_cmim w=30u l=30u
xcref10 ref_bank vss cap_cmim w=30u l=30u
xcref11 ref_bank vss cap_cmim w=30u l=30u

* common-mode bank, 11 x 1.35 pF
xrcm vcm cm_bank vss rsil w=3u l=2u
xccm1 cm_bank vss cap_cmim w=30u l=30u
xccm2 cm_bank vss cap_cmim w=30u l=30u
xccm3 cm_bank vss cap_cmim w=30u l=30u
xccm4 cm_bank vss cap_cmim w=30u l=30u
xccm5 cm_bank vss cap_cmim w=30u l=30u
xccm6 cm_bank vss cap_cmim w=30u l=30u
xccm7 cm_bank vss cap_cmim w=30u l=30u
xccm8 cm_bank vss cap_cmim w=30u l=30u
xccm9 cm_bank vss cap_cmim w=30u l=30u
xccm10 cm_bank vss cap_cmim w=30u l=30u
xccm11 cm_bank vss cap_cmim w=30u l=30u
.ends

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

* reference bank, 1 x 1.35 pF on the pin and 43 x 1.35 pF behind damping
* a step of 32 units from vcm draws about 0.2 pC, and the bank must hold vref within 3 mV of it
* through the decision that follows, because 64 more units sit at vref on one side than the other.
* about 7.5 ohm, twice sqrt(1 nH / 60 pF), damps the whole bank with the bond wire. Units on the pin
* ring with the bond wire past that resistor, so only one is kept there.
xrref vref ref_bank vss rsil w=3.2u l=2u
xcrefpin1 vref vss cap_cmim w=30u l=30u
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
xcref12 ref_bank vss cap_cmim w=30u l=30u
xcref13 ref_bank vss cap_cmim w=30u l=30u
xcref14 ref_bank vss cap_cmim w=30u l=30u
xcref15 ref_bank vss cap_cmim w=30u l=30u
xcref16 ref_bank vss cap_cmim w=30u l=30u
xcref17 ref_bank vss cap_cmim w=30u l=30u
xcref18 ref_bank vss cap_cmim w=30u l=30u
xcref19 ref_bank vss cap_cmim w=30u l=30u
xcref20 ref_bank vss cap_cmim w=30u l=30u
xcref21 ref_bank vss cap_cmim w=30u l=30u
xcref22 ref_bank vss cap_cmim w=30u l=30u
xcref23 ref_bank vss cap_cmim w=30u l=30u
xcref24 ref_bank vss cap_cmim w=30u l=30u
xcref25 ref_bank vss cap_cmim w=30u l=30u
xcref26 ref_bank vss cap_cmim w=30u l=30u
xcref27 ref_bank vss cap_cmim w=30u l=30u
xcref28 ref_bank vss cap_cmim w=30u l=30u
xcref29 ref_bank vss cap_cmim w=30u l=30u
xcref30 ref_bank vss cap_cmim w=30u l=30u
xcref31 ref_bank vss cap_cmim w=30u l=30u
xcref32 ref_bank vss cap_cmim w=30u l=30u
xcref33 ref_bank vss cap_cmim w=30u l=30u
xcref34 ref_bank vss cap_cmim w=30u l=30u
xcref35 ref_bank vss cap_cmim w=30u l=30u
xcref36 ref_bank vss cap_cmim w=30u l=30u
xcref37 ref_bank vss cap_cmim w=30u l=30u
xcref38 ref_bank vss cap_cmim w=30u l=30u
xcref39 ref_bank vss cap_cmim w=30u l=30u
xcref40 ref_bank vss cap_cmim w=30u l=30u
xcref41 ref_bank vss cap_cmim w=30u l=30u
xcref42 ref_bank vss cap_cmim w=30u l=30u
xcref43 ref_bank vss cap_cmim w=30u l=30u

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

* frontend: tia_amp with its photodiodes, reference pin and output loads

.include spice/tia_amp.spice

.subckt frontend vdd vss pdp pdn outp outn vcmpin ibias vddl range
xdut vdd vss inp inn outp outn vcm ibias vddl range tia_amp

* photodiodes, 1 pF and 50 Ohm a side
cpd_p pdp vss 1p
cpd_n pdn vss 1p
rpd_p pdp inp 50
rpd_n pdn inn 50

* reference pin through its source impedance
rvcm vcmpin vcm 1k

* next stage
cload_p outp vss 1p
cload_n outn vss 1p
.ends

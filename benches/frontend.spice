* frontend: tia_amp with its photodiodes, reference pin and output loads

.include spice/tia_amp.spice

.subckt frontend vdd vss pdp pdn outp outn vcmpin ibias vddl range
xdut vdd vss inp inn outp outn vcm ibias vddl range tia_amp

* photodiodes, 1 pF and 50 Ohm a side
cpd_p pdp vss 1p
cpd_n pdn vss 1p
rpd_p pdp inp 50
rpd_n pdn inn 50

* estimated wire loads of the summing nodes, until tia_amp is drawn
xcw_inp inp vss cparasitic c=20f
xcw_inn inn vss cparasitic c=20f

* reference pin through its source impedance
rvcm vcmpin vcm 1k

* next stage
cload_p outp vss 1p
cload_n outn vss 1p

* the bias reference's compliance: a current source built as a PMOS mirror
* cannot lift ibias above vdd, and the bench's ideal 10 uA source could, to
* about 100 V in the first Newton step from an all-zero guess, where the models
* give no number; the diode is reverse biased by about 2 V at the operating point
dcompliance ibias vdd dcompliance

* First guesses at the macro's pins, as a top-level deck gives them. From the
* all-zero guess every channel is off, and at -40 C the first Newton steps see a
* singular matrix and the sense resistors far outside their model's range.
.nodeset v(ibias)=0.9 v(inp)=1.5 v(inn)=1.5 v(outp)=1.5 v(outn)=1.5
.ends

.model dcompliance d

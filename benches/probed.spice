* probed: the front end and tia_amp with loop probes and supply ammeters

* Every subcircuit here is a copy of the one of the same name without
* _probed, plus zero-volt sources and one current source. tests/probed_tests.tcl
* fails when a copy and its original differ in anything else, so change both.

.include benches/frontend.spice

.subckt amplifier_probed vdd vss inp inn outp outn vcm ibias
xamp vdd_ota vss inp inn outp outn ibias vbp vbnc vbpc vcmfb vrefn_p vrefn_n vrefp_p vrefp_n ota_amp
xcmfb vdd_cmfb vss outp outn vcm vcmfb_drive ibias vbp vbnc vbpc cmfb
xbias vdd_bias vss ibias vcm vbnc vbp vbpc vrefn vrefp bias

* supply ammeters
vsupply_ota vdd vdd_ota dc 0
vsupply_cmfb vdd vdd_cmfb dc 0
vsupply_bias vdd vdd_bias dc 0

* Tian probe of the common-mode loop, between cmfb and the loads
vprobe_cm vcmfb vcmfb_drive dc 0
iprobe_cm vss vcmfb dc 0

* booster references, one probe a booster
vprobe_ncas_p vrefn_p vrefn dc 0
vprobe_ncas_n vrefn_n vrefn dc 0
vprobe_pcas_p vrefp_p vrefp dc 0
vprobe_pcas_n vrefp_n vrefp dc 0
.ends

.subckt tia_amp_probed vdd vss inp inn outp outn vcm ibias vddl range
xota vdd vss inp inn outp outn vcm ibias amplifier_probed

* feedback, outn to inp and outp to inn
xfb_p outn inp vss feedback
xfb_n outp inn vss feedback

* overload clamp between the summing nodes
xclamp inp inn input_clamp

* second range, outn to inp and outp to inn
xfb2_p outn inp range_gate vss feedback_range
xfb2_n outp inn range_gate vss feedback_range
xshift vdd_shift vss vddl range range_gate level_shifter

* supply ammeter of the level shifter
vsupply_shift vdd vdd_shift dc 0
.ends

.subckt frontend_probed vdd vss pdp pdn outp outn vcmpin ibias vddl range
xdut vdd vss inp inn outp outn vcm ibias vddl range tia_amp_probed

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

* bias reference's compliance and first guesses at the pins, as in the front end
dcompliance ibias vdd dcompliance
.nodeset v(ibias)=0.9 v(inp)=1.5 v(inn)=1.5 v(outp)=1.5 v(outn)=1.5
.ends

* booster_step: each booster loop's response to a 5 mV step on its reference

.include spice/tia_amp.spice
.option reltol=1e-5 method=gear
.param step_np=0 step_nn=0 step_pp=0 step_pn=0

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
rvcm vcmpin vcm 1k

ibias vdd ibias 10u
ribias vdd ibias 10meg

* the tia's parts, each booster reference through its own step source
xamp vdd 0 inp inn outp outn ibias vbp vbnc vbpc vcmfb rnp rnn rpp rpn ota_amp
xcmfb vdd 0 outp outn vcm vcmfb ibias vbp vbnc vbpc cmfb
xbias vdd 0 ibias vcm vbnc vbp vbpc vrefn vrefp bias
vstep_np rnp vrefn pulse(0 {step_np} 100n 1n 1n 1 2)
vstep_nn rnn vrefn pulse(0 {step_nn} 100n 1n 1n 1 2)
vstep_pp rpp vrefp pulse(0 {step_pp} 100n 1n 1n 1 2)
vstep_pn rpn vrefp pulse(0 {step_pn} 100n 1n 1n 1 2)
xfb_p outn inp 0 feedback
xfb_n outp inn 0 feedback
xcw_inp inp 0 cparasitic c=20f
xcw_inn inn 0 cparasitic c=20f

* photodiodes with no photocurrent, next-stage loads
cpd_p pdp 0 1p
cpd_n pdn 0 1p
rpd_p pdp inp 50
rpd_n pdn inn 50
cload_p outp 0 1p
cload_n outn 0 1p

.control
set num_threads=1
alterparam step_np=5m
reset
tran 0.05n 600n 0 0.1n
let v = v(xamp.sn_p)
wrdata booster_ncas_p.txt v
alterparam step_np=0
alterparam step_nn=5m
reset
tran 0.05n 600n 0 0.1n
let v = v(xamp.sn_n)
wrdata booster_ncas_n.txt v
alterparam step_nn=0
alterparam step_pp=5m
reset
tran 0.05n 600n 0 0.1n
let v = v(xamp.sp_p)
wrdata booster_pcas_p.txt v
alterparam step_pp=0
alterparam step_pn=5m
reset
tran 0.05n 600n 0 0.1n
let v = v(xamp.sp_n)
wrdata booster_pcas_n.txt v
.endc
.end

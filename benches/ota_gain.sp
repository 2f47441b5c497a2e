* ota_gain: open-loop DC gain of the OTA inside the closed loop

.include spice/tia_amp.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
rvcm vcmpin vcm 1k
ibias vdd ibias 10u
ribias vdd ibias 10meg

* the tia's parts, with a test voltage between each output and its Rf
xamp vdd 0 inp inn outp outn ibias vbp vbnc vbpc vcmfb vrefn vrefn vrefp vrefp ota_amp
xcmfb vdd 0 outp outn vcm vcmfb ibias vbp vbnc vbpc cmfb
xbias vdd 0 ibias vcm vbnc vbp vbpc vrefn vrefp bias
vtest_n outn fbn dc 0 ac 0.5
vtest_p outp fbp dc 0 ac -0.5
xfb_p fbn inp 0 feedback
xfb_n fbp inn 0 feedback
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
op
let cm = (v(outp) + v(outn)) / 2
echo "output_cm_v = $&cm"
ac lin 3 9 11
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata ota_gain.txt gain
.endc
.end

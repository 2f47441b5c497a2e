* model_ota: ota_amp, cmfb and bias as tia_amp connects them, gates and outputs brought out

.include spice/tia_amp.spice

.subckt model_ota vdd vss vcmpin gatep gaten outp outn
xamp vdd vss gatep gaten outp outn ibias vbp vbnc vbpc vcmfb vrefn vrefn vrefp vrefp ota_amp
xcmfb vdd vss outp outn vcm vcmfb ibias vbp vbnc vbpc cmfb
xbias vdd vss ibias vcm vbnc vbp vbpc vrefn vrefp bias
xcw_inp gatep vss cparasitic c=20f
xcw_inn gaten vss cparasitic c=20f
rvcm vcmpin vcm 1k
ibias vdd ibias 10u
ribias vdd ibias 10meg
.ends

* model_ota: the product's amplifier, gates and outputs brought out, with its bias pins fed

.include spice/tia_amp.spice

.subckt model_ota vdd vss vcmpin gatep gaten outp outn
xota vdd vss gatep gaten outp outn vcm ibias amplifier
xclamp gatep gaten input_clamp
rvcm vcmpin vcm 1k
ibias vdd ibias 10u
ribias vdd ibias 10meg

* estimated wire loads of the summing nodes, as in the front end
xcw_gatep gatep vss cparasitic c=20f
xcw_gaten gaten vss cparasitic c=20f
.ends

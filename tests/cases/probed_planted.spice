* probed_planted: deliberate test bug, the probed copy with the inputs of xamp swapped

.include probed_product.spice

.subckt core_probed vdd vss inp inn outp outn
xamp vdd_core vss inn inp outp outn vref_a vref_b vcmfb amp
xcmfb vdd vss outp outn vcmfb_drive
+ cmfb
xbias vdd vss vref bias l = 1u
+ w=2u

* supply ammeter
vsupply vdd vdd_core dc 0

* reference and loop probes
vprobe_a vref_a vref dc 0
vprobe_b vref_b vref 0
vprobe_cm vcmfb vcmfb_drive dc 0
iprobe_cm vss vcmfb dc 0
.ends

.subckt top_probed vdd vss inp inn outp outn
xcore vdd vss inp inn outp outn core_probed
rf_p outn inp 10k
rf_n outp inn 10k ; feedback
.ends

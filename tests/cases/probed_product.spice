* probed_product: a small amplifier level for the probed-copy tests

.subckt core vdd vss inp inn outp outn
xamp vdd vss inp inn outp outn vref vref vcmfb amp
xcmfb vdd vss outp outn vcmfb cmfb
xbias vdd vss vref bias w=2u l=1u
.ends

.subckt top vdd vss inp inn outp outn
xcore vdd vss inp inn outp outn core
rf_p outn inp 10k
rf_n outp inn 10k
.ends

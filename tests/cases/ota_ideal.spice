* ota_ideal: amplifiers of known gain in place of the OTA, for the ota_gain method test

* a differential transconductor of 3.3 mS into 2 x ro about 1.5 V: gain gm ro exactly
.param gm_test=3.3m
.subckt ota_amp vdd vss inp inn outp outn vbn vbp vbnc vbpc vcmfb vrefn_p vrefn_n vrefp_p vrefp_n
vmid mid vss 1.5
gsink_n outn vss inp inn {gm_test / 2}
gsink_p outp vss inn inp {gm_test / 2}
ro_n outn mid {gain_test / gm_test}
ro_p outp mid {gain_test / gm_test}
.ends

* the loops around it are not needed: tie every line to a resistor
.subckt cmfb vdd vss outp outn vcm vcmfb vbn vbp vbnc vbpc
rcmfb vcmfb vss 1meg
.ends
.subckt bias vdd vss ibias vcm vbnc vbp vbpc vrefn vrefp
rbn ibias vss 100k
rbp vbp vss 1meg
rbnc vbnc vss 1meg
rbpc vbpc vss 1meg
rrn vrefn vss 1meg
rrp vrefp vss 1meg
.ends

* the second range stays off: an open switch and a shifter at rest
.subckt range_switch branch gate vss summing
roff branch summing 1g
.ends
.subckt level_shifter vdd vss vddl range gate
rgate gate vss 1meg
.ends

* the input clamp is off with no photocurrent
.subckt input_clamp inp inn
roff inp inn 1g
.ends

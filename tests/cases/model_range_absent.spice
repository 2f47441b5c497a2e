* model_range_absent: the first range alone
.subckt feedback out in vss
r1 out in 10k
.ends
.subckt tia_amp inp outn vss
xfb_p outn inp vss feedback
.ends

* model_range_present: the second-range branch defined and used
.subckt feedback_range out in gate vss
r1 out in 3k
.ends
.subckt tia_amp inp outn gate vss
xfb2_p outn inp gate vss feedback_range
.ends

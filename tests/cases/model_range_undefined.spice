* model_range_undefined: the branch used but not defined
.subckt tia_amp inp outn gate vss
xfb2_p outn inp gate vss feedback_range
.ends

* stimulus: times, currents and levels of the tia benches, read by the decks and by scripts/post.tcl

* balanced photocurrent step, peak to peak
.param step_start=100n
.param step_edge=1n
.param step_current=10u
.param step_current_range2=40u

* pulse train, peak to peak
.param pulse_start=200n
.param pulse_period=50n
.param pulse_edge=1n
.param pulse_current=10u
.param pulse_current_range2=40u

* overload pulse, ten times full scale, then the normal step 60 ns after it
.param overload_start=100n
.param overload_end=300n
.param overload_current=100u
.param overload_current_range2=400u
.param overload_step=360n

* supply and bias ramp
.param ramp_end=1u

* start-up cases: a short supply edge, and ibias late by 5 us
.param startup_edge=10n
.param bias_delay=5u
.param bias_current=10u

* steady photocurrent with the controller acting
.param function_current=10u

* reference pin
.param vcm_voltage=1.5

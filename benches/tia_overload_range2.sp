* tia_overload_range2: the normal step after an overload pulse of ten times full scale, second range

.param overload_range=1
.param overload_peak={overload_current_range2}
.param overload_normal={step_current_range2}
.include benches/overload_setup.spice
.end

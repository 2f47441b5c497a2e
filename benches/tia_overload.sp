* tia_overload: the normal step after an overload pulse of ten times full scale, first range

.param overload_range=0
.param overload_peak={overload_current}
.param overload_normal={step_current}
.include benches/overload_setup.spice
.end

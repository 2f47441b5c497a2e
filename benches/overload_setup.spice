* overload_setup: a pulse of ten times full scale, then the normal step, in the range that the deck sets

.include benches/frontend.spice
.include benches/stimulus.spice
.option reltol=1e-5 vntol=1e-7 method=gear

vdd vdd 0 {vdd}
vcm vcmpin 0 {vcm_voltage}
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 {overload_range * vddl}
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend

* half the normal step, the pulse, then the normal step
iph pdn pdp pwl(0 {-overload_normal/2} {overload_start} {-overload_normal/2} {overload_start+step_edge} {overload_peak}
+ {overload_end} {overload_peak} {overload_end+step_edge} {-overload_normal/2}
+ {overload_step} {-overload_normal/2} {overload_step+step_edge} {overload_normal/2})

.control
set num_threads=1
tran 0.1n 2.6u 0 0.2n
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let inp = v(xfe.inp)
let inn = v(xfe.inn)
let supply = v(vdd)
wrdata tia_overload.txt vd cm inp inn supply
rusage time
.endc

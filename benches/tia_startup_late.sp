* tia_startup_late: output common mode when ibias arrives 5 us after vdd

.include benches/frontend.spice
.include benches/stimulus.spice
.option method=gear reltol=1e-4

* supply first, bias current after the delay, each in one short edge
vdd vdd 0 pwl(0 0 {startup_edge} {vdd})
vcm vcmpin 0 {vcm_voltage}
ibias vdd bias_source pwl(0 0 {startup_edge + bias_delay} 0 {2 * startup_edge + bias_delay} {bias_current})
vbias_meter bias_source ibias 0
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend
iph pdn pdp dc 0

.control
set num_threads=1
tran 1n 7.5u 0 5n
let cm = (v(outp) + v(outn)) / 2
wrdata tia_startup_late.txt v(vdd) i(vbias_meter) cm
.endc
.end

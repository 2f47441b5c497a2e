* tia_step_loose: tia_step at reltol 1e-4, to show that settle_ns does not time numerical error

.include benches/step_setup.spice
.option reltol=1e-4 vntol=1e-7 method=gear

.control
set num_threads=1
tran 0.1n 2.1u 0 0.2n
let vd = v(outp) - v(outn)
wrdata tia_step.txt vd
rusage time
.endc
.end

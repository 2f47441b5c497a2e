* tia_step: closed-loop response to a 10 uA balanced step

.include benches/step_setup.spice
.option reltol=1e-5 vntol=1e-7 method=gear

.control
set num_threads=1
tran 0.1n 2.1u 0 0.2n
let vd = v(outp) - v(outn)
wrdata tia_step.txt vd
rusage time
.endc
.end

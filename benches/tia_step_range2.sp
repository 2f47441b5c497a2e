* tia_step_range2: closed-loop response to a 40 uA balanced step in the second range

.include benches/step_setup_range2.spice
.option reltol=1e-5 vntol=1e-7 method=gear

.control
set num_threads=1
tran 0.1n 2.1u 0 0.2n
let vd = v(outp) - v(outn)
wrdata tia_step_range2.txt vd
rusage time
.endc
.end

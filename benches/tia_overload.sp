* tia_overload: a 10 uA step 200 ns after a 100 uA overload pulse

.include benches/frontend.spice
.option reltol=1e-5 vntol=1e-7 method=gear

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend

* ten times full scale from 100 to 300 ns, then the normal step at 500 ns
iph pdn pdp pwl(0 -5u 100n -5u 101n 100u 300n 100u 301n -5u 500n -5u 501n 5u)

.control
set num_threads=1
tran 0.1n 2.6u 0 0.2n
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
wrdata tia_overload.txt vd cm
rusage time
.endc
.end

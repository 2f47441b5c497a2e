* gate_stress_range: terminal voltages of every device under a steady 100 uA overload across two range changes

.include benches/frontend.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend

* ten times full scale from 200 ns on
iph pdn pdp pwl(0 0 200n 0 201n 100u)

* second range from 500 ns to 1 us, first range again after it
vrange range 0 pwl(0 0 500n 0 501n {vddl} 1u {vddl} 1.001u 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 1.5u 0 5n
wrdata gate_stress.txt all
.endc
.end

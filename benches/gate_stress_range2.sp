* gate_stress_range2: terminal voltages of every device under a steady 400 uA overload in the second range

.include benches/frontend.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 {vddl}
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend

* ten times the second range's full scale from 200 ns on
iph pdn pdp pwl(0 0 200n 0 201n 400u)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 1.5u 0 5n
wrdata gate_stress.txt all
.endc
.end

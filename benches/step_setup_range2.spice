* step_setup_range2: the tia_step_range2 circuit, a 40 uA balanced step at 100 ns with a 1 ns edge

.include benches/frontend.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 {vddl}
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend
iph pdn pdp pwl(0 -20u 100n -20u 101n 20u)

* model_transistors: the transistor tia in one range, as in tia_ac

.include benches/frontend.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 {model_range_level}
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend

* balanced photocurrent into pdp, out of pdn
iph pdn pdp dc 0 ac 1

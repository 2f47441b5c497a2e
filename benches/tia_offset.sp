* tia_offset: differential output offset with no input current

.include benches/frontend.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend
iph pdn pdp dc 0

.control
set num_threads=1
op
let vos_mv = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos_mv"
.endc
.end

* op_spare: the operating point with a passive network beside the amplifier, as a top-level deck adds one

.include benches/frontend.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend

* a spare feedback network across a 0.1 V source
vspare spare 0 0.1
xspare spare 0 0 feedback

.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2
echo "output_cm_v = $&cm"
.endc
.end

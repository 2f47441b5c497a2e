* tia_pulse_range2: 64-bit photocurrent pulse train in the second range

.include benches/frontend.spice
.option method=gear reltol=1e-4

* The pattern source is 10 uA peak to peak. Four copies of it in parallel
* make the 40 uA train, so both ranges run the same bits and edges.
.subckt pattern pdp pdn
.include benches/pulse_source.spice
.ends

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 {vddl}
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend
xpattern1 pdp pdn pattern
xpattern2 pdp pdn pattern
xpattern3 pdp pdn pattern
xpattern4 pdp pdn pattern

.control
set num_threads=1
tran 0.2n 3.45u 0 0.5n
let vd = v(outp) - v(outn)
wrdata tia_pulse_range2.txt vd
.endc
.end

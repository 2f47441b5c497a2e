* ota_gain: open-loop DC gain of the OTA inside the closed loop

.include benches/frontend.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend

* Each test source pushes a current into one input and takes the same current
* out of the output that feeds that input through Rf (outn to inp, outp to inn),
* so the OTA's outputs deliver none and V(outp, outn) over V(inp, inn) is the
* open-loop gain at the closed loop's operating point. A plain photocurrent
* would read gm Rf instead. At 10 Hz the photodiode's 1 pF and Cf carry nothing.
itest_p outn pdp dc 0 ac 1
itest_n outp pdn dc 0 ac 1 180

.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2
echo "output_cm_v = $&cm"

* A second operating-point solve that starts from the first one can fail,
* so the ac analysis starts from a fresh circuit.
reset
ac lin 3 9 11
let gain = mag((v(outp) - v(outn)) / (v(xfe.inp) - v(xfe.inn)))
wrdata ota_gain.txt gain
.endc
.end

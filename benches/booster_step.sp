* booster_step: each booster loop's response to a 5 mV step on its reference

.include benches/probed.spice
.include benches/stimulus.spice
.option reltol=1e-5 method=gear
.csparam booster_start={step_start} booster_edge={step_edge}

vdd vdd 0 {vdd}
vcm vcmpin 0 {vcm_voltage}
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend_probed

* Step one booster's reference probe at a time and read the cascode source it
* holds. Each run starts from a fresh circuit, because a second operating-point
* solve that starts from the first one can fail; reset also clears the step.
.control
set num_threads=1
alter @v.xfe.xdut.xota.vprobe_ncas_p[pulse] = [ 0 5m $&booster_start $&booster_edge $&booster_edge 1 2 ]
tran 0.05n 600n 0 0.1n
let v = v(xfe.xdut.xota.xamp.sn_p)
wrdata booster_ncas_p.txt v

reset
alter @v.xfe.xdut.xota.vprobe_ncas_n[pulse] = [ 0 5m $&booster_start $&booster_edge $&booster_edge 1 2 ]
tran 0.05n 600n 0 0.1n
let v = v(xfe.xdut.xota.xamp.sn_n)
wrdata booster_ncas_n.txt v

reset
alter @v.xfe.xdut.xota.vprobe_pcas_p[pulse] = [ 0 5m $&booster_start $&booster_edge $&booster_edge 1 2 ]
tran 0.05n 600n 0 0.1n
let v = v(xfe.xdut.xota.xamp.sp_p)
wrdata booster_pcas_p.txt v

reset
alter @v.xfe.xdut.xota.vprobe_pcas_n[pulse] = [ 0 5m $&booster_start $&booster_edge $&booster_edge 1 2 ]
tran 0.05n 600n 0 0.1n
let v = v(xfe.xdut.xota.xamp.sp_n)
wrdata booster_pcas_n.txt v
.endc
.end

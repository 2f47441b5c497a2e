* tia_supply: idle supply current and each block's share, from a transient

.include benches/probed.spice
.include benches/stimulus.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vcmpin 0 {vcm_voltage}
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend_probed
iph pdn pdp dc 0

.control
set num_threads=1
tran 1n 2u 0 5n
let idd = -i(vdd)
let iota = i(v.xfe.xdut.xota.vsupply_ota)
let icmfb = i(v.xfe.xdut.xota.vsupply_cmfb)
let ibias = i(v.xfe.xdut.xota.vsupply_bias)
let ishift = i(v.xfe.xdut.vsupply_shift)
wrdata tia_supply.txt idd iota icmfb ibias ishift
.endc
.end

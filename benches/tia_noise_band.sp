* tia_noise_band: input-referred and output noise over the whole band

.include benches/frontend.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vvddl vddl 0 {vddl}
vrange range 0 0
xfe vdd 0 pdp pdn outp outn vcmpin ibias vddl range frontend
iph pdn pdp dc 0 ac 1

.control
set num_threads=1
noise v(outp,outn) iph dec 40 1k 1g
setplot noise1
wrdata tia_noise_band.txt inoise_spectrum onoise_spectrum
.endc
.end

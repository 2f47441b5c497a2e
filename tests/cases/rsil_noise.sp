* rsil_noise: one rsil strip in .noise against 4kT/R

.lib cornerRES.lib res_typ
.temp 27

iin 0 a dc 1u ac 1
xr a 0 0 rsil w=0.7u l=266.7u b=0

.control
set num_threads=1
op
let r = v(a) / 1u
noise v(a) iin lin 3 0.9meg 1.1meg
setplot noise1
let expected = sqrt(4 * 1.380649e-23 * 300.15 * op1.r)
let ratio = onoise_spectrum[1] / expected
echo "rsil_ohm = $&op1.r"
let density = onoise_spectrum[1]
echo "density_v = $&density"
echo "expected_v = $&expected"
echo "ratio = $&ratio"
.endc
.end

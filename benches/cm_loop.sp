* cm_loop: common-mode loop gain, broken at vcmfb with the operating point kept

.include spice/tia_amp.spice

vdd vdd 0 {vdd}
vcm vcmpin 0 1.5
rvcm vcmpin vcm 1k
ibias vdd ibias 10u
ribias vdd ibias 10meg

* the tia's parts, with the loop opened between cmfb and the loads it drives
xamp vdd 0 inp inn outp outn ibias vbp vbnc vbpc vcmfb_load vrefn vrefn vrefp vrefp ota_amp
xcmfb vdd 0 outp outn vcm vcmfb ibias vbp vbnc vbpc cmfb
xbias vdd 0 ibias vcm vbnc vbp vbpc vrefn vrefp bias
xfb_p outn inp 0 feedback
xfb_n outp inn 0 feedback
xcw_inp inp 0 cparasitic c=20f
xcw_inn inn 0 cparasitic c=20f

* Close the loop for DC through the inductor and drive the load side through
* the capacitor, so the operating point is that of the closed loop.
lbreak vcmfb vcmfb_load 1e6
cinject vtest vcmfb_load 1
vtest vtest 0 dc 0 ac 1

* Load the cmfb side as the core does. The copies match XMLC_N and XMLC_P of
* ota_core, and their drains follow the real load nodes, so their gate
* capacitance is that of the loads at the same bias.
xcopy_n copy_n vcmfb vdd vdd sg13_hv_pmos w=80u l=1u ng=8
xcopy_p copy_p vcmfb vdd vdd sg13_hv_pmos w=80u l=1u ng=8
ecopy_n copy_n 0 xamp.sp_n 0 1
ecopy_p copy_p 0 xamp.sp_p 0 1

* photodiodes with no photocurrent, next-stage loads
cpd_p pdp 0 1p
cpd_n pdn 0 1p
rpd_p pdp inp 50
rpd_n pdn inn 50
cload_p outp 0 1p
cload_n outn 0 1p

.control
set num_threads=1
ac dec 20 10k 10g
let loop = -v(vcmfb) / v(vcmfb_load)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata cm_loop.txt loop_db loop_deg
.endc
.end

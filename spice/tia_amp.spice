* tia_amp: the analog part of the tia, amplifier and feedback

.include spice/ota_amp.spice

* feedback from an output to an input: about 10.5 kOhm of rsil in four strips and
* 0.32 pF of cap_cmim, trimmed from 0.33 pF to pay for the input clamp at the slow
* and hot crossing, where the bandwidth is narrowest
.subckt feedback out in vss
xrf1 out rf1 vss rsil w=0.7u l=268.2u b=0
xrf2 rf1 rf2 vss rsil w=0.7u l=268.2u b=0
xrf3 rf2 rf3 vss rsil w=0.7u l=268.2u b=0
xrf4 rf3 in vss rsil w=0.7u l=268.2u b=0
xcf out in cap_cmim w=14.4u l=14.4u m=1
.ends

* second-range branch from an output to an input: about 3.8 kOhm of rppd in two strips,
* 0.74 pF of cap_cmim, and the switch at the summing-node end, where it sits at vcm
* The strips are rppd because the branch sets most of the parallel resistance, and rsil's
* +3100 ppm/K would carry the range out of its window at -40 and 85 C. One micrometre
* more on each strip raises the transimpedance by about 0.28 kOhm.
.subckt feedback_range out in gate vss
xr1 out r1 vss rppd w=2u l=14.31u b=0
xr2 r1 branch vss rppd w=2u l=14.31u b=0
xc out branch cap_cmim w=22u l=22u m=1
xswitch branch gate vss in range_switch
.ends

* amplifier: ota_amp with its common-mode loop and bias, the fully differential
* OTA that the feedback wraps
.subckt amplifier vdd vss inp inn outp outn vcm ibias
xamp vdd_ota vss inp inn outp outn ibias vbp vbnc vbpc vcmfb vrefn_p vrefn_n vrefp_p vrefp_n ota_amp
xcmfb vdd_cmfb vss outp outn vcm vcmfb_drive ibias vbp vbnc vbpc cmfb
xbias vdd_bias vss ibias vcm vbnc vbp vbpc vrefn vrefp bias

* supply probes, zero in normal use; the supply bench reads each block's current
vsupply_ota vdd vdd_ota dc 0
vsupply_cmfb vdd vdd_cmfb dc 0
vsupply_bias vdd vdd_bias dc 0

* Loop probes, zero in normal use. Loop benches drive them through alter to
* break a loop without moving its operating point.
* common-mode loop, cmfb to the loads, Tian probe
vprobe_cm vcmfb vcmfb_drive dc 0
iprobe_cm vss vcmfb dc 0
* booster references, one a booster
vprobe_ncas_p vrefn_p vrefn dc 0
vprobe_ncas_n vrefn_n vrefn dc 0
vprobe_pcas_p vrefp_p vrefp dc 0
vprobe_pcas_n vrefp_n vrefp dc 0

* wire loads, input summing nodes
xcw_inp inp vss cparasitic c=20f
xcw_inn inn vss cparasitic c=20f
.ends

.subckt tia_amp vdd vss inp inn outp outn vcm ibias vddl range
xota vdd vss inp inn outp outn vcm ibias amplifier

* output to feedback probes, zero in normal use; the OTA gain bench drives them
vprobe_outp outp fb_outp dc 0
vprobe_outn outn fb_outn dc 0

* feedback, outn to inp and outp to inn
xfb_p fb_outn inp vss feedback
xfb_n fb_outp inn vss feedback

* overload clamp between the summing nodes
xclamp inp inn input_clamp

* second range, outn to inp and outp to inn
xfb2_p fb_outn inp range_gate vss feedback_range
xfb2_n fb_outp inn range_gate vss feedback_range
xshift vdd_shift vss vddl range range_gate level_shifter

* supply probe of the level shifter, zero in normal use
vsupply_shift vdd vdd_shift dc 0
.ends

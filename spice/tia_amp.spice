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
xamp vdd vss inp inn outp outn ibias vbp vbnc vbpc vcmfb vrefn vrefn vrefp vrefp ota_amp
xcmfb vdd vss outp outn vcm vcmfb ibias vbp vbnc vbpc cmfb
xbias vdd vss ibias vcm vbnc vbp vbpc vrefn vrefp bias
.ends

.subckt tia_amp vdd vss inp inn outp outn vcm ibias vddl range
xota vdd vss inp inn outp outn vcm ibias amplifier

* feedback, outn to inp and outp to inn
xfb_p outn inp vss feedback
xfb_n outp inn vss feedback

* overload clamp between the summing nodes
xclamp inp inn input_clamp

* second range, outn to inp and outp to inn
xfb2_p outn inp range_gate vss feedback_range
xfb2_n outp inn range_gate vss feedback_range
xshift vdd vss vddl range range_gate level_shifter
.ends

# Design notes

These notes record the design failures met while inctia was built, with their causes and fixes, and the places where the design departs from its architecture. Figures name the run that gave them; tt is tt, 3.3 V, 27 C.

## Failures and fixes

### Ideal common-mode loop rang at 0.9 GHz

The first block benches closed the common-mode loop with an ideal stand-in of gain 20 and no pole. In transient the stand-in amplifier of those benches oscillated in common mode near 0.9 GHz, with about 70 mV peak to peak, although the AC benches looked clean (block benches of boost_n and boost_p at tt, outside the repository). The loop crossed over near 1 GHz, beyond the output pole. The real cmfb sets its mirror pole with an AC-coupled diode, and cm_step at tt gives 7.4 % overshoot (`signoff run signoff/inctia.toml`).

### cmfb with a plain diode load left the outputs off 1.5 V

The first cmfb drove vcmfb from a diode-connected PMOS. The gain from the sensed common mode to vcmfb was only about 0.5, and the core needs vcmfb about 40 mV above vbp, so the output common mode sat 30 to 87 mV away from vcm (operating-point bench of the cmfb block with a stand-in core, at tt and the two named corners, outside the repository). The diode xd now has its gate held by a quiet copy (xdq) through rppd and AC-coupled to vcmfb by 0.5 pF. vcmfb is a high-impedance node at DC and a diode above about 3 MHz. The op_report bench gives an output common mode of 1.5018 V at tt, 1.5017 V at slow_cold and 1.502 V at fast_hot.

### Cascode bias diodes shifted too far

The first vbnc and vbpc diodes (NMOS 0.5/4 and PMOS 1/4, at 10 uA) sat 1.03 V above vbn and 1.45 V below vbp at tt (operating point of the diodes alone, a design deck outside the repository). That would have given the booster current sinks and sources far more VDS than they need and cost output range. They are now NMOS 1/2.4 and PMOS 2.5/2, for shifts of about 0.45 V.

### tia_startup stopped at slow_cold

With gear integration and the default reltol, the supply ramp stopped 656 ns in with "Timestep too small" at the ibias node at ss, 3.0 V, -40 C. With reltol 1e-4 the run completes at every corner. The transient benches tia_startup, tia_pulse, tia_supply and op_report now set `method=gear reltol=1e-4`.

### Transimpedance at -40 C fell below 16 kOhm

With Rf at 9.85 kOhm the typical rsil sheet gave 15.11 kOhm at -40 C and 22.58 kOhm at 85 C (`signoff sim signoff/inctia.toml tia_ac --corner tt --at temp=-40,27,85`). The OTA has no output buffer, so its output must sink the feedback current and the transimpedance is 2 (Rf - 1/gm), not 2 Rf, while rsil falls to 0.79 of nominal at -40 C. Rf was raised to 10.43 kOhm (four strips of 0.7 x 266.7 um), which gives 16.02 and 23.93 kOhm. The window is only about 0.4 % of Rf wide, because rsil's spread over temperature nearly equals the window's 1.5 to 1 ratio. The project row transimpedance_typical_sheet keeps this case.

### Measurement slips caught by the tests

- The data reader accepted `nan`, because Tcl's `string is double` takes it. It now refuses nan and inf.
- The noise integral was a trapezoid over squared density and read 1.6 ppm high on a ramp. It now integrates a linear density exactly.
- The settling measurement took the last sample as the final level, so a tail still drifting at the end of the window could never fail. The final level is now the mean of the last 5 % of the window, and a trace outside the band at the end raises an error.

## Departures from the architecture

- vrefp comes from a PMOS load replica run as a diode at a quarter of the load's current density, so it sits near vdd - 0.81 V rather than vdd - 0.45 V. A replica at the load's own density gives vbp, and shifting it up needs headroom that vdd cannot give. The load keeps 576 mV of VDS - VDSAT at tt and the PMOS cascode 695 mV (op_report, tt).
- The ibias pin is the gate of the NMOS unit device, so it is also the vbn bias line.
- The common-mode loop crosses over near 32 MHz with 75 degrees of margin in the block bench of cmfb (with a stand-in core and ideal boosters, tt), below the 50 MHz of the plan. Sweeps of that bench suggest, without a direct test, that 50 MHz would take about twice the pair current, beyond the 0.25 mA budget. cm_step meets its row at every corner.
- The PMOS input pair of boost_n has L = 0.45 um, and the PMOS cascodes of boost_p also use 0.45 um. Their steady-state VGS stays below 1.2 V.

## Checks run once

- rsil makes thermal noise in .noise: one strip of 0.7 x 266.7 um gives the same density as 4kT/R to the printed digits (`make rsil-noise`, ratio 1).
- The kit's sg13_hv subcircuits compute junction areas from w and ng when none are given. The schematic writer gives every MOS its as, ad, ps and pd by the same formula, so the netlists carry them explicitly.

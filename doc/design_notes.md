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
- The first gate-stress report saved the schematic's node names, which the extracted ota_amp does not have, so its post-processor stopped on the first missing node. It now saves every node and looks an inner net of a flat extracted cell up under its underscore name (xcore_tail for xcore.tail).
- The start-up row over mismatch printed only a settling time, which was 0 in all 30 samples, so signoff could not see that mismatch acted and refused the row. tia_startup now also prints the final common-mode error (cm_final_mv), which spreads from -21 to +33 mV over the samples.

### The common-mode loop wound up under overload

A 100 uA balanced pulse of 200 ns, followed 200 ns later by the normal 10 uA step, gave a settling time of 643 ns at tt, 551 ns at fast_hot and 1047 ns at ff, 3.0 V, 85 C with wcs passives (`signoff sim signoff/inctia.toml tia_overload`, and the same deck at the crossing in a scratch run). The low output fell to 0.24 V and switched its sense follower off, so the sensed midpoint read high and vcmfb rose to vdd. After the pulse the fold sink of xpa (6.5 units) could not take the 12-unit tail, xpa went into triode, and the loop lost its gain while vcmfb crept back at about 0.6 V/us. The fold sink xsfa now has 14 units and its cascode xcfa carries the 80 uA left over at the density of xcfb. That alone gave 28 ns at tt but still 89 ns at ff, 3.0 V, 85 C, wcs, because vcmfb had wound up by 0.73 V. A PMOS clamp (xclamp, gate on vbpc) now stops vcmfb about a threshold above vbpc, which leaves 0.1 V or more above its normal level. tia_overload gives 21 to 28 ns at the three corners, and 28 ns at that crossing (`make crossings`).

### Gate stress under a steady overload

With 100 uA of steady photocurrent at fast_hot the input pair's low side collapsed sn_n to 0.24 V, and boost_n drove the NMOS cascode gate to vdd, so XMCN_N saw 3.37 V from gate to source. The cmfb follower xfn saw 3.35 V from gate to drain (gate_stress at fast_hot). boost_n now has a PMOS clamp from its output to vss with its gate on vbpc. The first clamp, 2/0.5 um, could not sink the 40 uA that the booster's mirror pushes and left the gate at 3.40 V. At 8/0.5 um it held the gate near 3.2 V, but the crossings run then showed a VDS of 3.31 V on the clamp itself, for about a nanosecond as the overload began at ff, 3.6 V, -40 C. At 16/0.5 um the clamp catches that edge too (3.25 V). The three cmfb followers now have a cascode from vdd (gate and drain on vdd), the replica included, so each follower drain sits a VGS below vdd. The cmfb clamp first returned its current to vss and saw 3.32 V from vcmfb to vss at ff, 3.6 V, 85 C, wcs, so its drain now goes to folda, which xsfa sinks anyway. Both clamps carry under 0.3 uA in normal operation (scratch operating-point runs at the three corners and ff, 3.0 V, 85 C, wcs).

### Transimpedance centred again

The crossings run gave 16.000 kOhm at ss, -40 C and 23.955 kOhm at ff, 85 C, both with typical passives, so the low end had no margin left while the high end had 0.2 %. The four rsil strips went from 266.7 to 266.95 um, which gives 16.016 and 23.978 kOhm (`signoff sim crossings/crossings.toml tia_ac`), about 0.1 % inside the window at each end. rsil's own spread over temperature leaves no more room than that.

### Layout traps

- `magic::gencell_makecell` names a generated cell by a short hash of its parameters. Two devices whose hashes clashed were drawn into one cell, which corrupted it. layout/ota_amp.tcl renames every generated cell as soon as it is made.
- Magic has commands of its own named `wire`, `snap` and `instance`, so the layout script defines no procs with those names.
- Magic writes a CIF even when a subcell cannot be read, with a message only. The CIF rule of the Makefile fails on that message.

### boost_p cascodes short of headroom

op_report gave 24 mV of VDS - VDSAT on xcndiode of boost_p at fast_hot and 51 mV on xcnout at slow_cold. xcndiode's drain is one mirror VGS above vss, and its source sat only 0.19 V below that. xcnout's drain is the PMOS cascode gate, which is low at slow_cold. Both NMOS cascodes went from 16/0.5 um to 4/1 um, so their higher VGS lowers the mirror drains, and the mirror keeps enough VDS. The least margin of these four devices is now 84 mV, at slow_cold and ss, -40 C with typical passives (scratch operating-point runs at eight corners).

## Departures from the architecture

- vrefp comes from a PMOS load replica run as a diode at a quarter of the load's current density, so it sits near vdd - 0.81 V rather than vdd - 0.45 V. A replica at the load's own density gives vbp, and shifting it up needs headroom that vdd cannot give. The load keeps 576 mV of VDS - VDSAT at tt and the PMOS cascode 695 mV (op_report, tt).
- The ibias pin is the gate of the NMOS unit device, so it is also the vbn bias line.
- The common-mode loop crosses over near 23 MHz with 87 degrees of phase margin at tt (cm_loop, with the loop broken at vcmfb in the whole tia), below the 50 MHz of the plan. The larger fold and the clamp of the overload repair added capacitance at vcmfb; the first circuit gave 32 MHz in a block bench of cmfb with a stand-in core. cm_step meets its row at every corner and crossing.
- The PMOS input pair of boost_n has L = 0.45 um, and the PMOS cascodes of boost_p also use 0.45 um. Their steady-state VGS stays below 1.2 V.

## Checks run once

- rsil makes thermal noise in .noise: one strip of 0.7 x 266.7 um gives the same density as 4kT/R to the printed digits (`make rsil-noise`, ratio 1).
- The kit's sg13_hv subcircuits compute junction areas from w and ng when none are given. Every MOS of the schematics carries its as, ad, ps and pd as attributes, computed by the same formula, so the netlists give them explicitly.
- The leaf schematics were redrawn by hand as circuits. Each drawn sheet was netlisted and compared device by device with the netlist of the sheet it replaced: every device line (name, nodes and parameters) matched for all five cells.

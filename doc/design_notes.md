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

### Range controller flow and netlist

- The netlist converter first read only 4 of the kit's 84 cells. The banner lines of the kit's Verilog (`//****`) opened a block comment when block comments were stripped first. scripts/verilog_spice.tcl now scans for whichever comment opener comes first.
- Two output ports assigned from one net made the second assign overwrite the first, so a port vanished from the subcircuit. The converter groups assigned nets and fails when a group holds two ports, or a port and a rail.
- The floorplan snapped the core from 20.16 um to 22.68 um in y (IFP-0028), off the 3.78 um row grid. The core area now starts on both the row grid and the 0.42 um track grid.
- The flow's own copies of the slow and fast Liberty files are a newer revision than the kit's. SLOW_LIB_FILES and FAST_LIB_FILES point at the kit's files, so the flow repairs against the files that the slack figures are read from.

### Model parameter runs

- Four amplifier copies and two level shifters in one deck failed every operating-point fallback, and each ac or noise analysis re-solved the operating point at about 5 s a copy. model_ac runs one amplifier per deck and no separate op before ac.
- A .nodeset of 1.5 V on the summing and output nodes made gmin and source stepping fail, and the operating point took 468 s. The nodesets were dropped.
- The OTA's phase has no solution as two real poles from two frequencies. The second pole is a one-pole least-squares fit of the phase from 30 to 300 MHz, where the loop crosses over.
- The white noise density read at 10 MHz still held about 7 % of flicker noise (corner near 1.6 MHz). The white and flicker parts are now solved exactly from the densities at 1 kHz and 10 MHz.
- A PWL pattern with points only at its transitions ramped across whole bits. scripts/records.tcl writes the old level at each bit boundary before the edge, as scripts/pulse_pattern.tcl does.
- ngspice scans a long PWL source at every step, so a record of 32767 bits spends about 130 s in the source alone. The bit sampling also scanned the trace from its start for every bit, which took about 60 s a record, and measure::at now finds its point by bisection.
- The first `make records` stopped at every corner with no model_ac figures, because scripts/records.tcl took the configuration's name from the first `name =` line of the file, which in signoff/inctia.toml is a cell's. It now reads a name only above the first table, and a test case holds a configuration whose first name is a cell's.

### Second range switch and level shifter

- xschem exited with code 10 when the symbol's pins were in and out and the schematic's were iopins, so make failed. Every pin of the new cells is inout, as in the other cells.
- A strong pull-down in the switch driver pulled push to 0 while up still held the switch gate at vdd, which put 3.347 V across cdown at fast_hot when leaving the second range. down is now 2/0.6 um and cdown 16 um wide, so push stays near vddl - Vtn (3.11 V on cdown at most).
- With the PMOS cascode gates of the shifter at vddl, the PMOS side had about 0.16 V of drive at 3.0 V and -40 C, and the switch gate took 550 ns. The cascode gates moved to vpc, three |Vtp| below vdd, from a diode stack of about 1 uA.
- The low PMOS node then drifted down to vpc, the cross-coupled loads had 2.6 V of drive and beat the 2 um input devices, and the two sides fought with 33 uA. The cascode bulks went from their sources to vdd, so leakage lifts the low node, and the input devices went to 8 um.
- The range-1 operating point at ss, 85 C, 3.0 V, wcs already needed ngspice's transient fallback, and a capacitor from vpc to vdd tipped it over. The capacitor now goes to vss.
- The range-2 step bench could pass with the switch stuck open, because overshoot and settling carry no scale. Its post also prints the settled step over 40 uA, judged by the row step_scale_range2.
- The first tia_function run at tt gave 92 ns of settling after the change back to the first range, 12.5 ns after data_valid rose. The shifter's loads (0.5/4 um) gave a few hundred nA once the PMOS cascodes clamped the low node near vpc + |Vtp|, so the latch sat near its balance point for about 60 ns before the switch gate fell. The loads are now 2/1 um and the PMOS cascodes 8/0.5 um, so the input side still wins, and the switch gate falls to 10 % within 19 ns at the named corners and 27 ns at ss, 85 C, 3.0 V (scratch runs of the shifter with both switches).

### Same noise at half the current

The first core ran its input pair at gm/Id near 8.7 (190 uA a device) and its PMOS loads near gm/Id 6, and its boosters took 0.295 mA, so the OTA drew 1.057 mA for 6.78 nA rms at tt. The core was re-biased: a tail of 35 units (338 uA), the pair at gm/Id 17 (84.5 uA a device, 2.88 mS a side), load units of 4/1 um at gm/Id 4.5 with four of fifteen on vcmfb, cascodes at half their width, boost_n at 28.6 uA and boost_p at 22.3 uA, and cmfb and bias scaled down with them. The whole amplifier now draws 0.723 mA at tt, the OTA 0.440 mA, for 6.85 nA rms (`signoff sim signoff/inctia.toml tia_supply` and `tia_noise --corner tt`, extracted ota_amp). Lower pair gm and a higher input capacitance raise the loop's Q, so the step's second ringing lobe now leaves the 0.1 % band later and the step settles in about 31 ns rather than 21 ns at tt. Rf was re-centred (strips of 268.2 um), because 1/gm moved.

- boost_p's mirror cascode ended at -6 mV of VDS - VDSAT at fast_hot, because vbnc comes from a strongly inverted diode, which falls less than the mirror's two VGS. The mirror now has W/L of 4, its cascodes are 2/1 um and the vbnc diode is shorter (L from 2.4 to 1.8 um); the least margin is 91.6 mV.
- The old layout method wanted fingers 3 to 4 um wide, and the larger mirror devices this forced cut boost_p's phase margin to 35 to 45 degrees and raised its step overshoot to 15 %. Two nets may now share a strap level side by side, so the small sizes stay.
- Full-height tracks and full-width straps added about 20 fF on each booster node and 33 fF on the cascode gate, and the extracted boost_n fell to 98 MHz of unity gain. Straps and tracks now run only as far as their devices, quiet tracks sit between signal tracks, and each booster's sense port stands under the core's sense trunk.
- After the pair moved, the dummies' gates were no longer tied to vss, which failed LVS and made the extracted ota_gain operating point singular. The vss trunk now runs over the dummies.
- model_ac fits one pole to the OTA's phase from 30 to 300 MHz and stops above 2 degrees rms. With the smaller cascode gm, boost_n's own response fell inside that band, and the first drawn version gave 2.31 degrees. A wider sense-strap spacing and boost_n's compensation capacitor raised from 3.2 to 4.5 um square bring the fit to 1.28 to 1.54 degrees.
- `make netlists` left build/ota_amp_schematic.spice with the old core, because the layout target made it, and the mixed netlist settled with the outputs near 3.1 V at 85 C. `make netlists` now builds it too.

### Second range off its window on the typical sheet

With the branch in rsil, tia_ac_range2 at tt gave 3.97 kOhm at -40 C and 6.02 kOhm at 85 C, because the branch sets most of the parallel resistance and the switch's on-resistance rises with temperature on top of rsil's +3100 ppm/K. The branch's two strips are now rppd (2 x 14.31 um each, about 3.78 kOhm), and the range spreads about 1.13 to 1 over temperature: 4.71 and 5.30 kOhm at tt, -40 C and 85 C (`signoff sim signoff/inctia.toml tia_ac_range2 --corner tt --at temp=-40,85`). One micrometre on each strip moves the range-2 transimpedance by about 0.28 kOhm. The off branch in rppd also has less capacitance to the substrate, and the first range's bandwidth at tt rose from 58.10 to 58.23 MHz.

### Level shifter cascodes overstressed at low vddl

gate_stress_range at slow_cold with vdd at 3.6 V gave 3.40 V of VDS on the shifter's NMOS cascode xcnb at each range change, because the cascode gates sat on vddl and their sources fell to vddl - Vtn, lowest at ss, -40 C and 1.08 V. The NMOS cascode gates now sit on vnc, two PMOS diode drops below vdd, from a chain on vdd alone, and those cascodes see at most 2.68 V there (3.27 V at worst on any device, a clamp of boost_n). The first chain took vpc from an NMOS diode, which put it near 0.85 V at ss and 3.0 V and slowed the switch gate's rise from 13 to 49 ns. A 4/1 um third diode still gave 20 ns, and a long 1/4 um one brings vpc to 0.43 V there and restores the old timing.

### Range held while vddl is absent

With vddl at 0 V and vdd present, the old shifter left the switch gate at 0.76 to 0.92 V at -40 C and turned the switch on at ff, 85 C. A detector node (absent) now rises when vddl is lost and turns on two holders that pull the latch into the first range and the switch gate to vss. Always-on weak holders could not flip the latch against its loads when vddl fell in the second range, and a weak PMOS added to help made the range-2 operating point fall back to the transient solution at ss, -40 C, 3.0 V. A detector clamp of two stacked NMOS diodes left a floating middle node with vddl up, and a single 0.5/8 um diode gave the node only 0.84 V at ss, -40 C, 3.0 V, so the latch stayed in the second range. One 0.5/16 um diode gives 0.93 V or more, and the latch flips at every corner tried (scratch decks of the shifter with both switches, outside the repository).

### A second operating-point solve failed

tia_ac_range2 at tt and 85 C stopped with "Transient op failed" in the ac analysis, after the deck's own op had converged. A second solve that starts from the first one's state failed every fallback, while a single solve converged. Every deck that runs more than one analysis now resets the circuit before the next one, and `alter` values are set after the reset.

### Loop benches that copied the amplifier

ota_gain, cm_loop and booster_step each rebuilt tia_amp from ota_amp, cmfb, bias and the feedback, and none had the second-range branch, so cm_loop gave 22.81 MHz and 87.6 degrees where the product, with the branch present and off, gives about 22 MHz and 88 degrees. tia_amp now holds zero-volt probes: one between each output and its feedback, a Tian probe (a voltage source and a current source) between cmfb and the loads it drives, one on each booster reference, and one on the supply of each block. The benches instantiate the product through the front end and drive a probe with `alter`, so a loop is opened only where the product has its probe and the operating point stays that of the closed loop. At tt before the re-bias, ota_gain gave 120.81 dB as before, booster_step the same overshoots to four digits, and cm_loop 22.41 MHz and 88.15 degrees in the first range and 11.45 MHz and 93.2 degrees in the second (`signoff sim signoff/inctia.toml BENCH --corner tt`). Tian's return ratio is computed in scripts/loop.tcl from the probe's two runs, and tests/loop_tests.tcl holds it to loops of known gain. A first version of the deck named its probe readings a, b, c and d, and ngspice wrote the vector c with one row, so the deck now uses longer names.

### Probes inside the macro

tia_amp will be drawn and compared by LVS, and signoff replaces a drawn cell by its extraction, which has no sources. The probes, supply ammeters and summing-node wire loads inside tia_amp would have been lost in the extraction and rejected by LVS, so tia_amp now holds the leaves and nothing else. The two 20 fF wire loads on inp and inn moved into the front end of the benches as estimates for the macro that is not drawn yet, and model_ota carries the same two, so model_ac fits the same input capacitance.

cm_loop, booster_step and tia_supply run on benches/probed.spice. It rebuilds the front end, tia_amp and its amplifier level from the product's own leaves under the same instance names and adds the probes, so the benches keep their vector paths. tests/probed_tests.tcl (in `make unit`) removes every source of the copy, joins the nodes of each zero-volt probe and fails on any difference from spice/tia_amp.spice and benches/frontend.spice in an instance, a connection or a parameter. When you change tia_amp or the front end, change the copy in the same commit. Every other bench instantiates tia_amp itself.

ota_gain now reads A0 at the ports. A 10 Hz current is driven into each input through its photodiode resistor and drawn out of the output that feeds that input through Rf (outn for inp, outp for inn, the second in opposite phase), so the OTA's outputs deliver none and V(outp, outn) over V(inp, inn) is A0. Both methods were run on the same circuit, with the probes still in tia_amp and ota_amp extracted (`signoff sim signoff/inctia.toml ota_gain --corner CORNER`):

| corner | probe method (dB) | port method (dB) | difference (dB) |
|---|---|---|---|
| tt | 122.692 | 122.632 | -0.060 |
| slow_cold | 124.466 | 124.398 | -0.068 |
| fast_hot | 119.014 | 118.971 | -0.043 |

Without the probes the port method gives 122.636 dB at tt, 124.403 dB at slow_cold and 118.974 dB at fast_hot. The ota_gain test in tests/run_tests.tcl runs the deck around ideal amplifiers of 40, 60 and 80 dB and reads each within 0.1 dB. The 40 dB case has an output resistance of about 3 Rf, so a drive that let the outputs carry the test current would read 17 dB low.

The other benches were run before and after on the same build (`signoff sim`, op_report with `--schematic`). tia_ac, gate_stress and op_report gave the same figures to every printed digit at tt and slow_cold, and noise_shares and model_ac did at tt. The loop and supply benches moved only in the last digit:

| bench | figure | tt before | tt after | slow_cold before | slow_cold after |
|---|---|---|---|---|---|
| tia_supply | idd_ma | 0.72156 | 0.72156 | 0.69453 | 0.69453 |
| tia_supply | ota_ma | 0.43986 | 0.43986 | 0.42016 | 0.42016 |
| tia_supply | cmfb_ma | 0.21006 | 0.21006 | 0.20386 | 0.20386 |
| tia_supply | bias_ma | 0.060459 | 0.060459 | 0.059944 | 0.059944 |
| tia_supply | shifter_ua | 0.94021 | 0.94021 | 0.35857 | 0.35835 |
| cm_loop | phase_margin_deg | 77.361 | 77.361 | 80.172 | 80.173 |
| cm_loop | range2_phase_margin_deg | 81.304 | 81.304 | 82.848 | 82.848 |
| booster_step | ncas_p_overshoot_pct | 1.5714 | 1.5712 | 0.19593 | 0.19593 |
| booster_step | ncas_n_overshoot_pct | 0.39202 | 0.39195 | 0.046141 | 0.046141 |
| booster_step | pcas_p_overshoot_pct | 2.1696 | 2.1696 | 3.4776 | 3.4777 |
| booster_step | pcas_n_overshoot_pct | 0.00053629 | 0.00053629 | 0.29522 | 0.29551 |

The benches were not run at fast_hot after the change, except ota_gain.

### A stale compiled model in the model tests

After the model gained its range instance parameter, two model test cases failed with "unknown parameter (range)". The tests compiled the model into their scratch folder only when no compiled file was there, so they ran a model built from an older source. The tests now compile the model once in every run.

### The operating point failed at ss and -40 C

After the level shifter took its cascode bias from vdd, every deck at slow_cold stopped the plain operating point with "singular matrix", failed gmin and source stepping and fell back to the transient solution, and model_ac, which refuses that fallback, failed outright. Three causes added up. Six nodes of the shifter (the low latch node between its load and PMOS cascode, the high node between an NMOS cascode and its off input, and both middle nodes of the output stack) were held by leakage alone, about 1e-18 S at -40 C. From the all-zero first guess every channel in the amplifier is off, so the first Newton steps saw next to nothing on the matrix's diagonal. And the bench's ideal 10 uA source on ibias, with its 10 MOhm, drove ibias to about 100 V in that first step, where the device models returned no number (NaN on every node in the log of tia_step). The fixes, one for each: eight keeper devices give each of the six shifter nodes about 10 nA from the shifter's own bias chain (a 1/80 mirror of its first diode); every simulation gives each node 1 TOhm to vss (`options = "rshunt=1e12"` in the configurations); and the front end of the benches holds ibias under vdd with a diode that stands for the compliance of a real reference and is reverse biased by about 2 V at the operating point. rshunt values of 1e12 and 1e13 give the same node voltages to five digits, so the keepers and not the shunt hold the nodes; without the keepers the shunt alone pulled the output stack's middle node to 3 mV, which would have shown the pull-up device a false VDS of 3.6 V. The shunt is not redundant with the other two: a copy of the configuration without it, with keepers and diode, fell back to the transient solution in seven decks at slow_cold, and cm_loop and tia_ac at 3.0 V failed outright (`signoff sim` of tia_ac, cm_loop, ota_gain, tia_noise, model_ac, tia_function and tia_ac_range2). Options alone (rshunt from 1e11 to 1e13, pivtol and pivrel, more gmin and source steps) each mended some decks and broke others in a set of eleven operating-point decks, so none was kept (scratch decks, outside the repository). With the three fixes, tia_ac, tia_noise, ota_gain, cm_loop, model_ac and tia_function solve directly at slow_cold and give the same figures as with the transient solution (tia_ac 18.318 kOhm and 58.44 MHz; `signoff sim signoff/inctia.toml ... --corner slow_cold`). tia_step and tia_pulse still use the transient solution at slow_cold, because their photocurrent source carries a DC current into the inputs at the first guess; signoff notes it, and their figures match the other decks' (18.318 kOhm in tia_pulse).

### The booster clamp overstressed at 3.6 V

gate_stress_range at tt, -40 C and 3.6 V gave a VDS of 3.318 V on boost_n's clamp at a range change, and gate_stress 3.276 V. The clamp holds the booster's output, the NMOS cascode's gate, under vbpc + |Vtp|, about 3.3 V at 3.6 V and -40 C, and its drain sat on vss, so its VDS was the whole clamped voltage. The clamp now drains into the booster's input node, the cascode's source near 1 V, so that it still clamps the cascode's VGS and sees about 2.3 V; ota_amp was redrawn by its script, and DRC and LVS stay clean. The worst VDS is now 3.248 V, on cmfb's xcfa at slow_cold, -40 C, 3.6 V (`signoff sim signoff/inctia.toml gate_stress gate_stress_range --corner tt,slow_cold,fast_hot`).

### cmfb's fold cascode held 3.25 V

xcfa, the cascode on the side of cmfb's fold that drives nothing, had its drain on vdd. At slow_cold, -40 C and 3.6 V it held 3.218 V of VDS in DC and 3.248 V in gate_stress while it carried about 40 uA. Its drain now returns to vdd through da, a copy of the follower cascode casp (an NMOS with its gate and drain on vdd). At xcfa's 48 uA da drops 1.13 to 1.20 V at the three corners and up to 1.32 V under the overload at 3.6 V, so xcfa's drain sits near vcmfb, where xcfb's drain sits. At slow_cold (3.0 V) xcfa keeps 1.460 V of VDS, 1.330 V above VDSAT (`signoff sim signoff/inctia.toml op_report --corner slow_cold,fast_hot,tt --schematic`). A PMOS diode of four dq units took the same voltage off, but its drain node left the operating point at slow_cold, -40 C, 3.6 V unsolved without the node shunt: gmin and source stepping failed and ngspice fell back to the transient solution. With da the operating point solves by gmin stepping at the three corners at 3.6 V and both temperature ends, with or without the shunt (a copy of the configuration without rshunt, gate_stress only). No bias was changed, so the branch currents stay as they were (tia_supply was not run).

The stress runs below are `signoff sim signoff/inctia.toml gate_stress gate_stress_range --corner slow_cold,fast_hot,tt --at vdd=3.6 --at temp=-40,85`, read from the block listing that scripts/stress.tcl prints for cmfb. Each figure is the larger of the two benches.

| corner | temp (C) | largest VGS (V) | largest VGD (V) | largest VDS (V) | VDS of xcfa (V) |
|---|---|---|---|---|---|
| slow_cold | -40 | 1.796 (xclamp) | 2.497 (xfn) | 2.705 (xfn) | 1.993 |
| slow_cold | 85 | 1.669 (xclamp) | 2.661 (xfn) | 2.768 (xfn) | 1.905 |
| fast_hot | -40 | 1.901 (xclamp) | 2.338 (xfn) | 2.773 (xbp) | 2.107 |
| fast_hot | 85 | 1.771 (xclamp) | 2.712 (xfn) | 2.825 (xbp) | 2.018 |
| tt | -40 | 1.848 (xclamp) | 2.431 (xfn) | 2.722 (xbp) | 2.049 |
| tt | 85 | 1.718 (xclamp) | 2.723 (xfn) | 2.811 (xfn) | 1.958 |

Every cmfb device therefore keeps 0.47 V or more under the kit's 3.3 V. The largest VDS of the whole circuit in these runs is 3.119 V, on the level shifter's keeper bias device (fast_hot, 85 C, gate_stress_range), and at slow_cold it is 3.103 V, on boost_n's clamp.

At tt the common-mode loop crosses over at 26.766 MHz with 77.383 degrees of phase margin (26.738 MHz and 77.361 degrees before), and 17.389 MHz with 81.352 degrees in the second range (17.378 MHz and 81.304 degrees). cm_step overshoots by 5.566 % (5.568 %), tia_overload settles in 30.396 ns and recovers in 51.55 ns as before, tia_ac gives 20.268 kOhm and 57.589 MHz as before, and tia_startup settles at once with 2.14 mV of common-mode error (2.05 mV). These are `signoff sim signoff/inctia.toml cm_loop cm_step tia_startup tia_ac tia_overload --corner tt`, before and after. Adding a device shifts the fixed-seed mismatch draws of every later device, so the 30 start-up samples are new draws: their final common-mode error spans -25.7 to 23.0 mV (sigma 12.7 mV), against -17.2 to 19.1 mV before, and every sample settles at once. The PMOS diode tried first gave the same spread to 0.1 mV, so da's own mismatch does not set it.

### The summing nodes ran past the rails under overload

With 400 uA of balanced photocurrent in the second range, ten times its full scale, the outputs ran out of current: each can sink or source at most half the tail, about 165 uA. The rest had no path, so inp rose to 7.55 V and inn fell to -0.95 V, and the differential output read -3.93 V for a positive current (scratch deck at tt from the tia_overload run, range switched on). Once the outputs carry their largest current Imax, V(outp, outn) = V(inn, inp) + 2 Imax Rfb, so a clamp between the summing nodes keeps the output's sign only if it holds them closer than 2 Imax Rfb, about 0.9 V with the second range's Rfb. Candidate clamps were first characterised alone, carrying 235 uA (the 400 uA less what the outputs sink) from a node at 1.2 V: a diode-connected sg13_hv_nmos (40/0.5 um) needs 1.06 V at tt and 1.13 V at ss, -40 C because its bulk sits on vss, a 10 by 10 um dpantenna 1.24 and 1.32 V, and a diode-connected sg13_hv_pmos with its well on its source 0.85 V at 120/0.5 um. In the amplifier an anti-parallel pair of 20/0.45 um NMOS diodes still reversed the output, by 47 mV at tt and 31 mV at fast_hot. The PMOS pair keeps the sign at every corner, but its gate sits on the other node, so its capacitance between inp and inn counts twice in the differential mode: 152 fF a side at 40/0.4 um and 76 fF at 20/0.4 um (ac of the pair alone at 10 MHz, tt). The first sizes tried, 120/0.5 and 60/0.5 um, cost 3.9 and 1.9 MHz of bandwidth and 0.51 and 0.24 nA of noise at tt. The clamp that stayed is two 20/0.4 um PMOS diodes (xschem/input_clamp.sch). L = 0.4 um halves the capacitance of 0.5 um for the same current, and no terminal pair of the clamp sees more than about 1 V.

The clamp still took 0.12 MHz from the slow and hot crossing (ss, wcs, 3.0 V, 85 C), where the bandwidth had sat at 40.05 MHz, just over its limit: it read 39.94 MHz. Cf went from 14.7 to 14.4 um square (0.33 to 0.32 pF), which gives 41.6 MHz there (scratch deck of tia_ac at that crossing: 14.5 um gave 41.05 MHz). The overshoot rises a little at the fast corners.

A planted fault with the forward device's gate on its own source, so that only one channel was left, did not move the overload figures: each PMOS's drain diffusion sits in the other device's well, so the pair also holds a p+ to n-well diode in each direction, and that junction carried the overload alone (sign margin 51 mV against 87 mV at tt). The planted fault kept is the clamp left out of the macro's netlist, which reverses the output by 3.93 V.

At the cold crossings the clamp does not keep the sign. `make crossings` gave -0.157 V at ff, bcs, 3.6 V, -40 C, -0.029 V at ss, bcs, 3.0 V, -40 C and -0.057 V at ff, typical passives, 3.6 V, -40 C: the PMOS threshold is highest at -40 C, and bcs passives give the second range its lowest Rfb. The same crossing deck with the clamp at 40 and 80 um gave -0.100 and -0.021 V (signoff/attempts), so widening cannot reach it at a capacitance that the noise goal allows. A device of lower threshold or an active clamp is the way on; the row stands as out of reach.

### The operating point without the shunt

With rshunt gone from the configurations, tia_ac at slow_cold failed its operating point again (ibias NaN, "singular matrix" at a feedback strip node) and fell back to the transient solution, which then also failed. A nodeset of ibias alone, 0.9 V against the 0.907 V it settles at, solved it before the input clamp was added and stopped solving it after; 1.0 V solved and 0.8 V did not. Nodesets at all the macro's pins (ibias at 0.9 V, inp, inn, outp and outn at 1.5 V), which is what a top-level deck can give, solve every default-tolerance bench directly at every corner, and the spare-network bench op_spare at tt, slow_cold and fast_hot. Before the clamp, tia_step's DC photocurrent of 5 uA had no path between the summing nodes from the all-off first guess; the clamp gives it one.

Some runs still miss the direct solution at slow_cold and reach it through ngspice's transient operating point, whose default steps of 100 ns failed outright in op_spare, tia_function and a faulted tia_ac; steps of 1 ns over 2 us (`optran 1 1 1 1n 2u 0` in each configuration's .spiceinit lines) reach it in all of them. Which runs miss moves with small changes anywhere in the circuit: after the cmfb fix and the clamp, booster_step, op_spare and tia_function at slow_cold and tia_offset's sample 29 at tt missed in the signoff run, while tia_step, tia_overload and tia_pulse, which had missed in earlier runs, solved directly. The level shifter sets it: a copy of the tia_supply deck without the shifter solves directly with reltol of 1e-4, and so does one with the shifter's keepers at L = 3 um instead of 10 um, but that change made other decks miss. Where tia_step missed, its transient solution agreed with a direct default-tolerance solution within 8 uV on every one of its 124 printed nodes (scratch decks at slow_cold). Options did not help: pivtol of 1e-15 mended op_spare and broke tia_ac, cm_loop, ota_gain and tia_noise, and more gmin steps, more source steps, itl1 of 1000, abstol of 1e-10, other nodeset values and a second diode holding ibias above vss each mended some decks and broke others. Changing reltol after a breakpoint and resuming the transient has no effect, because ngspice reads the tolerances when the analysis starts. This is listed in signoff/pending until the shifters' bias chain is redrawn for power-down.

### The logic flow failed under a parallel make

`make -j4` stopped the range controller's flow with "No rule to make target 2_1_floorplan.sdc": the stock flow's make inherited the parent's job server and ran its stages side by side. scripts/range_flow.tcl now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it starts the flow, which keeps its own NUM_CORES, and `make -j4` builds the controller.

## Departures from the architecture

- vrefp comes from a PMOS load replica run as a diode at a quarter of the load's current density, so it sits near vdd - 0.81 V rather than vdd - 0.45 V. A replica at the load's own density gives vbp, and shifting it up needs headroom that vdd cannot give. The load keeps 576 mV of VDS - VDSAT at tt and the PMOS cascode 695 mV (op_report, tt).
- The ibias pin is the gate of the NMOS unit device, so it is also the vbn bias line.
- The common-mode loop crosses over at 26.7 MHz with 77.4 degrees of phase margin at tt, and at 25.9 to 26.9 MHz over the three corners (cm_loop by Tian's method at the probe between cmfb and the loads, in the release run after the re-bias), below the 50 MHz of the plan. The larger fold and the clamp of the overload repair added capacitance at vcmfb; the first circuit gave 32 MHz in a block bench of cmfb with a stand-in core. cm_step meets its row at every corner and crossing.
- boost_n's loop crosses over at 129 to 141 MHz on the extracted ota_amp, against the plan's floor of 150 MHz (172 to 184 MHz on its schematic; a scratch deck with Middlebrook's double injection at the three corners). More current in boost_n would raise it, but the OTA's budget of 0.45 mA leaves none without cutting the tail, and a doubled sink failed to converge at slow_cold in a scratch variant. The loop still crosses over well above the main loop's 57 MHz, and booster_step overshoots by 3.5 % at most.
- The PMOS input pair of boost_n has L = 0.45 um, and the PMOS cascodes of boost_p also use 0.45 um. Their steady-state VGS stays below 1.2 V.

## Checks run once

- rsil makes thermal noise in .noise: one strip of 0.7 x 266.7 um gives the same density as 4kT/R to the printed digits (`make rsil-noise`, ratio 1).
- The kit's sg13_hv subcircuits compute junction areas from w and ng when none are given. The schematics first typed every MOS's as, ad, ps and pd and a format of their own, so a resized device kept its old areas. Every MOS now uses the kit symbol's own format, and the netlists lose the four area values on each MOS line and nothing else. No figure moved: at tt the schematic runs of tia_ac, tia_noise and tia_step gave 20.262 kOhm, 57.917 MHz, 6.8709 nA rms, 3.0227 % and 21.386 ns before and after, and the runs with the extracted ota_amp 20.262 kOhm, 58.096 MHz, 6.779 nA rms, 3.042 % and 21.363 ns (`signoff sim signoff/inctia.toml BENCH --corner tt`, with and without `--schematic`), because the typed values had come from the kit's own formula.
- The leaf schematics were redrawn by hand as circuits. Each drawn sheet was netlisted and compared device by device with the netlist of the sheet it replaced: every device line (name, nodes and parameters) matched for all five cells.

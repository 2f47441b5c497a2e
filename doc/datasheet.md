# inctia datasheet

inctia is a fully differential transimpedance amplifier for the tap and monitor photodiodes of an optical link. A balanced photocurrent between inp and inn gives a differential output voltage of about 20 kOhm times the current, with more than 40 MHz of bandwidth into 1 pF a side. A second range of about 5 kOhm takes four times the photocurrent for the same swing. A small controller on a 1.2 V logic supply switches the range and tells you when the output can be used. inctia runs from 3.0 to 3.6 V between -40 and 85 C on IHP SG13G2, with sg13_hv MOS devices, rsil feedback resistors and cap_cmim capacitors.

## Operation

The amplifier is a telescopic cascode OTA with gain-boosted NMOS and PMOS cascodes, closed by 10.5 kOhm of rsil and 0.32 pF of cap_cmim from each output to the opposite input. The OTA has no output buffer, so its output also sinks the feedback current, and the transimpedance is 2 (Rf - 1/gm) rather than 2 Rf. A common-mode loop holds inputs and outputs at the voltage of the vcm pin, and the bias block derives every bias line from 10 uA on ibias. The input pair runs in moderate inversion (gm/Id near 17) on a tail of 338 uA, and the PMOS loads near gm/Id 4.5, so that most of the noise comes from the feedback resistors and the OTA, tail and four boosters, draws 0.44 mA at tt (tia_supply in `signoff run signoff/inctia.toml`).

In the second range a branch of about 3.8 kOhm of rppd with a 0.74 pF cap_cmim shunt is switched in parallel with each feedback network. The branch is rppd rather than rsil because it sets most of the parallel resistance, and rppd's small temperature coefficient keeps the second range inside its window on the typical sheet at both temperature ends. The switch is an sg13_hv NMOS (40/0.6 um) at the summing-node end of the branch, so it sits at vcm in both halves and has the same on-resistance on both sides. A level shifter with a cascoded latch and driver raises the controller's range output to a gate swing from vss to vdd. Its cascodes are biased from vdd alone, so no device sees more than 3.3 V at a 3.6 V supply whatever vddl is, and while vddl is absent it holds the switch off, so the amplifier comes up in the first range. Keepers of about 10 nA hold each of its nodes that the latch would otherwise leave to leakage. It draws 0.36 to 1.9 uA from vdd (tia_supply at slow_cold and fast_hot in the same run) and only leakage from vddl.

Each output can sink or source at most half the tail, about 165 uA. A larger photocurrent flows through an anti-parallel pair of sg13_hv PMOS diodes between inp and inn (20/0.4 um each, its well on its source), which holds the summing nodes inside the supply and close enough together that, at tt, slow_cold and fast_hot, the output keeps the photocurrent's sign (not at every cold crossing; see Overload). In normal use the two nodes differ by millivolts and the clamp is off: it adds about 76 fF a side of differential capacitance and 0.06 nA rms of noise at tt (noise_shares), and Cf is trimmed to 0.32 pF to pay for its capacitance.

tia_amp holds devices only, with no probe, ammeter or wire load, so a top-level netlist uses it as it is and its layout can be compared with it by LVS. The benches that open a loop or read a block's supply current run on a copy of the same level with zero-volt probes added, which `make unit` compares with tia_amp instance by instance. The OTA's open-loop gain is read at the ports: a 10 Hz current is driven into each input and drawn out of the opposite output, so that the outputs deliver none, and V(outp, outn) over V(inp, inn) is the gain.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | photocurrent summing nodes, held at vcm |
| outp, outn | output | differential output at vcm, for 1 pF a side |
| vcm | input | common-mode reference, 1.5 V |
| ibias | input | 10 uA sunk into a diode-connected NMOS |
| vddl | supply | 1.2 V logic supply (1.08 to 1.32 V) |
| clk | input | controller clock, 100 MHz at most |
| rst_n | input | asynchronous reset, active low |
| range_sel | input | asynchronous range request, 1 for the second range |
| data_valid | output | high when the output has settled in the present range |

## Range control

The controller (rtl/range_ctrl.sv, described in doc/range_controller.md) synchronises range_sel to clk and updates the range register on the third rising clk edge after range_sel changes. data_valid falls on that edge and rises 8 clk edges later, and a further change during the count restarts it. After rst_n is released, data_valid rises on the 10th rising edge. At 100 MHz the mask is 80 ns against a settling time of at most 44.6 ns at the named corners, and a slower clock only lengthens it. Sample the output only while data_valid is high.

| figure (tia_function in `signoff run signoff/inctia.toml`, whole circuit with the controller's netlist on transistors) | tt | slow_cold | fast_hot |
|---|---|---|---|
| output settling to 0.1 % after the change to the second range (ns) | 22.9 | 27.6 | 18.6 |
| output settling to 0.1 % after the change back to the first range (ns) | 38.8 | 36.2 | 44.6 |
| data_valid low before the output moves, to the second range (ns) | 7.2 | 10.4 | 4.9 |
| data_valid low before the output moves, to the first range (ns) | 2.0 | 1.2 | 2.6 |
| data_valid rises after the output has settled, to the second range (ns) | 57.1 | 52.3 | 61.4 |
| data_valid rises after the output has settled, to the first range (ns) | 41.1 | 43.7 | 35.3 |
| data_valid rises after reset release (ns) | 95.5 | 95.8 | 95.4 |

The controller is 23 standard cells after synthesis, 9 of them flip-flops. In the range_flow bench of `signoff run signoff/inctia.toml`, the stock OpenROAD flow routes it with no violation, and with a 5 % derate its worst setup and hold slack is 1.64 and 0.25 ns at the slow corner (1.08 V, 125 C) and 1.85 and 0.075 ns at the fast corner (1.32 V, -40 C) for a 10 ns clock.

## Electrical characteristics

Conditions: photodiode model of 1 pF and 50 Ohm on each input, 1 pF on each output, vcm at 1.5 V through 1 kOhm, 10 uA on ibias from an ideal source, with 10 MOhm from vdd to ibias beside it. tt is tt, 3.3 V, 27 C; slow_cold is ss, 3.0 V, -40 C with wcs passives and vddl 1.08 V; fast_hot is ff, 3.6 V, 85 C with bcs passives and vddl 1.32 V.

Every figure below comes from `signoff run signoff/inctia.toml` (`make signoff`) after the input clamp was added, with ota_amp simulated from its extracted layout (Magic, capacitance only) and cmfb, bias, the input clamp, the feedback networks, the switches and the level shifter from their schematics with estimated wire loads, and with no shunt on any node. signoff marks such a figure "on the schematic", because those blocks are not drawn yet. The second range's branch is present and switched off in the first range.

### First range

| parameter | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| transimpedance at 1 MHz (kOhm) | 20.27 | 18.32 | 20.55 | 16 to 24 |
| -3 dB bandwidth (MHz) | 59.0 | 60.3 | 61.3 | 40 or more |
| input current noise, 1 kHz to 40 MHz (nA rms) | 6.90 | 6.27 | 7.59 | 12 or less |
| input current noise at 10 MHz (pA/rtHz) | 0.97 | | | 1.1 or less (stretch) |
| differential output noise, 1 kHz to 1 GHz (uV rms) | 264 | 222 | 302 | none, see Noise |
| OTA open-loop DC gain (dB) | 122.7 | 124.5 | 119.0 | 90 or more |
| step overshoot, 10 uA (%) | 6.6 | 4.7 | 9.8 | 15 or less |
| settling to 0.1 % (ns) | 31.0 | 28.5 | 31.4 | 60 or less |
| 10 uA pulse train, scale (kOhm) | 20.27 | 18.32 | 20.55 | 16 to 24 |
| 10 uA pulse train, worst bit error (%) | 0.0013 | 0.0003 | 0.0061 | 1 or less |
| output common mode settled after the supply ramp (us) | 0 | 0 | 0 | 2 or less |
| output common mode settled after a 10 ns supply ramp (us) | 0.151 | 0.154 | 0.146 | 2 or less |
| output common mode settled after ibias arrives 5 us late (us) | 0.135 | 0.072 | 0.151 | 2 or less |
| supply current (mA) | 0.721 | 0.694 | 0.744 | 3 or less at tt |
| OTA current, tail and boosters (mA) | 0.440 | 0.420 | 0.455 | |
| output offset, sigma of 30 mismatch samples (mV) | 1.34 | | | 6 or less (stretch) |
| settling of a 10 uA step 60 ns after a 100 uA overload (ns) | 30.9 | 28.5 | 31.4 | 60 or less |
| output common mode back within 50 mV after the overload (us) | 0.051 | 0.048 | 0.032 | 2 or less |
| common-mode loop phase margin (degrees) | 77.5 | 80.3 | 76.1 | 45 or more |

Offset is untrimmed. The common-mode loop crosses over at 26.9 MHz at tt (26.0 to 27.1 MHz over the three corners, cm_loop by Tian's method with the loop broken at the probe between cmfb and the loads). Over 30 mismatch samples at tt the output common mode settles within 50 mV of 1.5 V in every sample.

The supply-ramp row times the common mode from the end of a 1 us ramp of vdd and ibias together, and it reads 0 us because the loop has settled before the ramp ends. The two rows below it are timed from the later of vdd reaching 3.0 V and ibias reaching 10 uA, to the time after which the common mode stays within 50 mV of 1.5 V. In the first, vdd and ibias rise together in 10 ns (tia_startup_fast). In the second, vdd rises in 10 ns and ibias follows 5 us later (tia_startup_late). The bench's 10 MOhm from vdd already carries a small current into ibias before its source arrives, so where ibias is truly absent until then, the common mode takes longer than this row gives. The whole-band output noise was run with `signoff sim signoff/inctia.toml tia_noise_band --corner tt,slow_cold,fast_hot` on the netlists of the same run, not in the run itself. Each booster loop overshoots by 3.5 % or less after a step on its reference, and the common mode by 7.0 % or less after a 20 mV step on vcm.

At tt, cmfb draws 0.210 mA, bias 0.060 mA, the level shifter 0.94 uA and the input clamp nothing beside the OTA's 0.440 mA; the remaining 0.010 mA is the bench's 10 uA on ibias, which the supply current includes (tia_supply).

### Second range

The second range takes four times the photocurrent of the first, so its step is 40 uA and its pulse train 40 uA peak to peak.

| parameter | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| transimpedance at 1 MHz (kOhm) | 4.97 | 5.25 | 4.55 | 4 to 6 |
| transimpedance on the typical sheet at -40 C / 85 C (kOhm) | 4.62 / 5.21 | | | 4 to 6 |
| -3 dB bandwidth (MHz) | 61.3 | 53.9 | 71.8 | 40 or more |
| input current noise, 1 kHz to 40 MHz (nA rms) | 14.3 | 12.1 | 16.7 | 24 or less |
| input current noise at 10 MHz (pA/rtHz) | 2.12 | 1.79 | 2.47 | |
| step overshoot, 40 uA (%) | 0.13 | 0.000005 | 1.06 | 15 or less |
| settling to 0.1 % (ns) | 17.3 | 18.7 | 17.9 | 60 or less |
| 40 uA pulse train, scale (kOhm) | 4.97 | 5.25 | 4.55 | 4 to 6 |
| 40 uA pulse train, worst bit error (%) | 0.00001 | 0.00002 | 0.00001 | 1 or less |
| settling of a 40 uA step 60 ns after a 400 uA overload (ns) | 17.6 | 18.8 | 18.1 | 60 or less |
| output common mode back within 50 mV after the overload (us) | 0.027 | 0.025 | 0.026 | 2 or less |
| common-mode loop phase margin (degrees) | 81.4 | 83.0 | 79.1 | 45 or more |

The second range's noise limit of 24 nA rms is the project's: the first range's 12 nA times the square root of the transimpedance ratio of 4. The common-mode loop crosses over at 16.3 to 18.3 MHz in the second range.

### Gate stress

The kit rates sg13_hv gates at 3.3 V. The stress benches run at 3.6 V at every corner and at -40 and 85 C, under 100 uA of steady photocurrent (gate_stress), again with the range switched to the second range and back during the same overload (gate_stress_range), and under 400 uA of steady photocurrent in the second range (gate_stress_range2). No device sees more than 3.104 V from gate to source, 3.088 V from gate to drain or 3.119 V from drain to source. The largest VGS and VGD are on the core's NMOS cascode xmcn_n at slow_cold, -40 C, and the largest VDS on the level shifter's keeper bias device at fast_hot, 85 C, after a range change (3.104 V at slow_cold, on boost_n's clamp). Under 400 uA in the second range no device sees more than 2.744 V of VGS or 3.074 V of VDS. cmfb's fold cascode, which held 3.25 V before a second cascode took part of its drain voltage, now sees 2.11 V at most, and every cmfb device keeps 0.47 V or more under the rating.

## Overload

A tap photodiode can carry ten times full scale while the link starts: 100 uA in the first range and 400 uA in the second. The outputs can sink or source at most about 165 uA each, half the tail, so in the second range the input clamp carries the rest. Once the outputs carry their largest current, the differential output is 2 Imax Rfb less the clamp's voltage, so it keeps the photocurrent's sign only while the clamp holds the summing nodes closer together than 2 Imax Rfb, about 0.9 V. The sign margin is the small difference of those two voltages, so it falls with the bias current that sets Imax, and it is smaller with exactly 10 uA on ibias than with the benches' 10 MOhm beside the source (Conditions).

| figure, 200 ns pulse of ten times full scale | first range, 100 uA | second range, 400 uA | limit |
|---|---|---|---|
| least distance of a summing node to vss or vdd (V) | 0.80 | 0.90 | 0 or more |
| least differential output during the pulse, from 20 ns after its edge (V) | 1.44 | 0.087 | above 0 |
| settling of the normal step 60 ns after the pulse (ns) | 31.4 | 18.8 | 60 or less |
| output common mode back within 50 mV (us) | 0.051 | 0.027 | 2 or less |

Each figure is the worst of tt, slow_cold and fast_hot (tia_overload and tia_overload_range2 in the same run). In the first range one output falls near 0.2 V during the pulse, and a clamp on vcmfb keeps the common-mode loop from winding up. The second range's sign margin is least at tt. At -40 C, 400 uA in the second range reverses the output at tt with typical passives at 3.3 V and 3.6 V and at ss with wcs passives at 3.6 V, as well as at the crossings that the table in Temperature, sheet and process crossings marks missed.

Larger currents were tried once in scratch copies of the same decks at the three corners. The first range keeps the summing nodes 0.53 V or more inside the supply and the output's sign at 400 uA, forty times its full scale, and the normal step after 200 uA settles within 45.6 ns. The second range keeps the sign at 600 uA (by 24 mV at tt) and reverses it at 1 mA at tt and fast_hot (by 78 and 61 mV), while its summing nodes stay 0.59 V or more inside the supply up to 2 mA. So the largest photocurrent that inctia takes with every figure above held at the three named corners is 400 uA in the first range and 600 uA in the second. Gate stress was run at 100 uA in the first range and 400 uA in the second only.

![overload](plots/overload.png)

The second plot shows the summing nodes held about 0.9 V apart by the input clamp during 400 uA in the second range, with the differential output positive throughout the pulse. When the pulse ends, the output swings through 1.1 V and -0.45 V before the normal step 60 ns later (tia_overload_range2 at tt, same run).

![overload in the second range](plots/overload_range2.png)

## Temperature, sheet and process crossings

rsil moves by +3100 ppm/K, and its sheet spreads from 6.02 to 7.98 Ohm per square. Its spread over the full ranges is about 2 to 1 against the transimpedance window's 1.5 to 1, so some crossings of sheet and temperature miss the window in the first range. Rf is centred so that the typical sheet holds the window at both temperature ends, and no margin is left: the typical sheet gives 16.0004 kOhm at ss, -40 C and 24.0007 kOhm at ff, 85 C, just over the window (make crossings). rppd would hold the window at every crossing and is the documented alternative; the second range's branch is rppd and holds its window at every crossing.

The table comes from `make crossings` (crossings/crossings.toml), which simulates every block from its schematic, run on the circuit of the signoff run above, with the input clamp.

| crossing (schematic) | transimpedance (kOhm) | bandwidth (MHz) | overshoot (%) | settling (ns) | second range (kOhm) | second range overload sign (V) |
|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V, bcs | 13.68 (missed) | 84.1 | 11.6 | 29.1 | 4.10 | -0.029 (missed) |
| ss, 85 C, 3.0 V, wcs | 27.41 (missed) | 41.42 | 3.1 | 29.9 | 5.95 | 0.405 |
| ff, -40 C, 3.6 V, bcs | 13.72 (missed) | 85.7 | 11.2 | 28.3 | 4.04 | -0.157 (missed) |
| ff, 85 C, 3.0 V, wcs | 27.44 (missed) | 41.73 | 2.8 | 29.6 | 5.91 | 0.377 |
| ff, 85 C, 3.6 V, wcs | 27.45 (missed) | 41.74 | 2.8 | 29.6 | 5.81 | 0.336 |
| ss, -40 C, 3.0 V, typical passives | 16.00 | 71.3 | 7.8 | 26.4 | 4.68 | 0.072 |
| ss, 85 C, 3.0 V, typical passives | 23.96 | 50.1 | 6.1 | 35.9 | 5.32 | 0.315 |
| ff, -40 C, 3.6 V, typical passives | 16.04 | 72.4 | 7.4 | 25.8 | 4.61 | -0.057 (missed) |
| ff, 85 C, 3.6 V, typical passives | 24.0007 (missed) | 50.7 | 5.8 | 35.1 | 5.18 | 0.240 |

Against the run before the clamp, the bandwidth rose by about 1.5 MHz at the slow end (41.42 MHz at ss, 85 C, wcs, against 39.88) because Cf was trimmed, the overshoot rose by up to 1.5 points (11.6 % at ss, -40 C, bcs), and the transimpedance moved by 0.05 % or less. The typical sheet now spans 16.0004 to 24.0007 kOhm, 0.7 Ohm over the window at ff, 85 C. At -40 C the input clamp's threshold is highest and the second range's Rfb lowest, so 400 uA reverses the output at several crossings, by up to 0.16 V at those of the table, and also at tt at 3.3 V and 3.6 V (Overload). Widening the clamp four times only halves that (recorded attempts in signoff/attempts), and the fast and cold crossing is a row of the signoff run, recorded as out of reach. At every crossing the summing nodes stay 0.75 V or more inside the supply, the step after either overload settles within 49.2 ns (ss, 85 C, wcs), the OTA gain stays at 104.8 dB or more, the common-mode loop keeps 72.1 degrees of phase margin, and every device of ota_amp keeps 68 mV or more of VDS - VDSAT (op_report).

The crossings that temperature reaches from a named corner are also rows of `signoff run` with the extracted ota_amp: 27.41 kOhm and 41.6 MHz at ss, 85 C, 3.0 V, wcs, and 13.72 kOhm and -0.159 V of second-range overload sign at ff, -40 C, 3.6 V, bcs. The transimpedance figures and that sign stay unmet and are recorded as out of reach; the bandwidth is met. The typical sheet at tt gives 16.02 kOhm at -40 C and 23.98 kOhm at 85 C (extracted ota_amp).

## Noise

At tt the input-referred noise is 6.90 nA rms from 1 kHz to 40 MHz at a supply current of 0.721 mA, or 4.98 nA rms times mA (tia_noise and tia_supply in the same run). It was 6.85 nA rms before the input clamp added its capacitance. Before the core was re-biased it was 6.78 nA rms at 1.503 mA, or 10.2 nA rms times mA, on the earlier circuit with its extracted ota_amp (the noise as this datasheet gave it then, and the current from tia_supply at tt run again on that circuit). The re-bias moved the input pair from gm/Id near 8.7 into moderate inversion near 17, so the pair's gm fell by 13 % (3.31 to 2.88 mS, model_ac) on less than half of its current, while the feedback resistors, which give most of the noise, stayed.

The noise row integrates from 1 kHz to 40 MHz, below the bandwidth of 59.0 MHz, so it holds only when the next stage limits its band to 40 MHz, and yours must do so. Without that limit the next stage also sees the output noise above 40 MHz, up to where the OTA's gain is gone. From 1 kHz to 1 GHz the differential output carries 264 uV rms at tt, 222 uV at slow_cold and 302 uV at fast_hot, against 139, 113 and 160 uV rms from 1 kHz to 40 MHz. Divided by the transimpedance at 1 MHz, the whole band gives 13.0, 12.1 and 14.7 nA rms of input current, more than the 12 nA of the noise row at every corner. The input-referred density itself rises above the bandwidth as the gain falls, so its integral to 1 GHz (322 nA rms at tt) tells you nothing about the output.

These figures come from the tia_noise_band bench, the circuit of tia_noise with a .noise analysis from 1 kHz to 1 GHz that writes the input-referred and the output spectra, run by `signoff sim signoff/inctia.toml tia_noise_band --corner tt,slow_cold,fast_hot` (extracted ota_amp, the other blocks on the schematic). Its input-referred noise from 1 kHz to 40 MHz equals tia_noise's at each corner. The bench prints its figures, and no row judges them.

The shares below come from the noise_shares bench (`signoff sim signoff/inctia.toml noise_shares` at each corner, extracted ota_amp), which prints the integrated input-referred noise of every device (noise2 plot of ngspice) grouped by block. Groups add in power. The photodiodes' 50 Ohm series resistors belong to the bench, not to inctia. The column "before" is the same bench at tt on the earlier circuit, as this datasheet gave it then.

| source | tt (nA rms) | share at tt | slow_cold share | fast_hot share | share at tt before the re-bias |
|---|---|---|---|---|---|
| feedback rsil, both sides | 5.82 | 71.2 % | 74.1 % | 69.5 % | 73.6 % |
| input pair | 2.63 | 14.6 % | 13.6 % | 15.1 % | 13.7 % |
| PMOS loads | 1.57 | 5.19 % | 4.72 % | 5.49 % | 9.9 % |
| boosters | 1.97 | 8.21 % | 6.91 % | 9.22 % | 2.1 % |
| photodiode series resistors (bench) | 0.59 | 0.73 % | 0.69 % | 0.72 % | 0.76 % |
| input clamp | 0.06 | 0.007 % | 0.006 % | 0.027 % | |
| cascodes, tail, cmfb, bias, second-range branch, level shifter | 0.09 | 0.02 % or less | 0.02 % or less | 0.02 % or less | below 0.01 % |
| total | 6.89 | | | | |

The boosters' share rose because they now run on a third of their former current, and the loads' share fell because they run at low gm/Id. The input clamp's own noise is negligible; its capacitance raises the input pair's share by 0.7 points.

| supply current at tt, 3.3 V (tia_supply; after: release run, before: the earlier circuit) | after (mA) | share | before (mA) | share |
|---|---|---|---|---|
| OTA core, tail | 0.338 | 46.8 % | 0.762 | 50.7 % |
| boosters, four | 0.102 | 14.1 % | 0.295 | 19.6 % |
| cmfb | 0.210 | 29.1 % | 0.363 | 24.1 % |
| bias | 0.060 | 8.4 % | 0.072 | 4.8 % |
| level shifter | 0.0009 | 0.13 % | 0.0009 | 0.06 % |
| bench's 10 uA on ibias | 0.010 | 1.4 % | 0.010 | 0.7 % |
| whole supply | 0.722 | | 1.503 | |

The tail and the boosters are split by their design currents (338 uA of tail, 28.6 and 22.3 uA in each boost_n and boost_p), whose sum equals the OTA's measured 0.440 mA; the earlier circuit's split is the one its design review measured (0.762 and 0.295 mA).

Below about 100 kHz the flicker noise of the devices and resistors dominates the density. The OTA's input-referred flicker corner is 558 kHz at tt (model_ac).

## Simulating inctia in your deck

tia_amp holds devices only, and its operating point solves with no shunt on any node. At -40 C every channel of the amplifier is off from ngspice's all-zero first guess, so give your deck first guesses at the macro's pins, the way benches/frontend.spice does:

```
.nodeset v(ibias)=0.9 v(inp)=1.5 v(inn)=1.5 v(outp)=1.5 v(outn)=1.5
```

Feed ibias from a source that cannot rise above vdd, as a PMOS mirror cannot. An ideal 10 uA current source drives ibias to about 100 V in the first Newton step, where the device models give no number, so the benches put a diode from ibias to vdd beside their ideal source, and 10 MOhm from vdd to ibias beside both. The diode is reverse biased by about 2 V at the operating point.

With these two, nearly every deck of the project solves its operating point directly at every corner. At ss and -40 C a few still fall back to ngspice's transient operating point (booster_step, the spare-network deck op_spare and the function bench tia_function in the last run), whose default steps of 100 ns can stop on "timestep too small". The configurations set `optran 1 1 1 1n 2u 0` in .spiceinit, which reaches the same solution as a direct one. Do not add rshunt or raise gmin, because either hides a floating node.

## Behavioural model

model/inctia.va is a Verilog-A model for OpenVAF. It holds a gm stage with output resistance and capacitance and a second pole node on each side, the feedback network Rf || Cf with its thermal noise, the second-range branch, the input capacitance, and the OTA's input-referred noise with a white and a flicker part. The bench model_ac simulates the blocks at the corner being judged and takes the model's parameters from them, then compares the model's .ac with the transistors'.

| parameter (model_ac in `signoff run signoff/inctia.toml`) | tt | slow_cold | fast_hot |
|---|---|---|---|
| OTA DC gain (dB) | 122.7 | 124.5 | 119.0 |
| input pair gm (mS) | 2.88 | 3.14 | 2.65 |
| second pole (MHz) | 775 | 862 | 693 |
| Rf (kOhm) / Cf (fF) | 10.48 / 294.3 | 9.48 / 325.3 | 10.65 / 263.3 |
| second-range branch Rf2 (kOhm) / Cf2 (fF) | 3.88 / 684.4 | 4.27 / 736.0 | 3.53 / 618.2 |
| white input noise (nV/rtHz) / flicker corner (kHz) | 4.39 / 532 | 3.69 / 604 | 5.06 / 466 |
| model bandwidth, first range (MHz) | 58.75 | 60.01 | 60.98 |
| error against the transistors, first range (%) | 0.36 | 0.40 | 0.44 |
| error against the transistors, second range (%) | 2.6 | 3.6 | 1.8 |
| model noise, first range (nA rms) | 7.12 | 6.46 | 7.84 |
| model noise, second range (nA rms) | 15.0 | 12.6 | 17.5 |

The model's input capacitance is fitted on the amplifier with the input clamp and the summing nodes' estimated wire loads, so the clamp's capacitance is in it. The model leaves out the switch's on-resistance, which accounts for most of the second range's error. Its instance parameter range (1 or 2) selects the range. Its defaults are the tt fit, and model/inctia_tt.spice, model/inctia_slow_cold.spice and model/inctia_fast_hot.spice hold the parameter set of each corner, written by `make model-params` from the model_ac results of `signoff run signoff/inctia.toml` (scripts/model_params.tcl, generated files).

### Long records

`make records` runs a PRBS15 of 32767 bits at 50 ns a bit with 1 ns edges through the model at the three corners' parameters, in both ranges, and samples each bit 1 ns before its end. Its run after the re-bias wrote build/records/records.txt with no failure.

| corner | range | input (p-p) | scale (kOhm) | worst bit error (%) | eye opening (%) |
|---|---|---|---|---|---|
| tt | 1 | 10 uA | 20.27 | 0.0004 | 99.999 |
| tt | 2 | 40 uA | 4.97 | 0.000001 | 100.000 |
| slow_cold | 1 | 10 uA | 18.32 | 0.00009 | 100.000 |
| slow_cold | 2 | 40 uA | 5.25 | 0.000001 | 100.000 |
| fast_hot | 1 | 10 uA | 20.55 | 0.0026 | 99.995 |
| fast_hot | 2 | 40 uA | 4.55 | 0.000001 | 100.000 |

Noise is not in the records, because ngspice devices and Verilog-A noise sources are silent in transient. The model's rms noise is 0.070 % of the swing at tt in the first range and 0.037 % in the second. The model settles as a first-order system with its second pole, so these errors are numerical floors and leave out the transistors' slow booster tails. The transistors' own 64-bit pulse trains are in the tables above.

## Layout

ota_amp measures 82 by 161 um (13,201 um2). The input pair is drawn as A B B A with a dummy at each end, the cascodes and loads are mirrored about the pair's axis, and the boosters of each kind sit side by side in the same orientation, with the bias and supply trunks drawn on both sides so that both see the same surroundings. DRC and LVS are clean under `signoff run --release signoff/ota_amp.toml`, and the project's own check finds every N+ area within 11.6 um of a substrate tie (20 um allowed) and no wide-line spacing violation (`make layout-rules`). cmfb, bias, the feedback networks, the switches and the level shifter are not drawn yet.

![ota_amp layout](plots/ota_amp_layout.png)

## Curves

The curves come from the tt, slow_cold and fast_hot runs of the first range in `signoff run signoff/inctia.toml` after the input clamp was added, drawn by `make plots`.

![transimpedance](plots/transimpedance.png)

![input current noise](plots/noise.png)

![step response](plots/step.png)

![pulse train](plots/pulse.png)

## Not characterised

cmfb, bias, the input clamp, the feedback networks, the switches and the level shifter have no layout, so no figure comes from their extracted netlists. The crossings were run on the schematics only, and the second range's crossings give transimpedance, bandwidth, step and stress, not noise. signoff/pending lists every open row.

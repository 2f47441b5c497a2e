# inctia datasheet

inctia is a fully differential transimpedance amplifier for the tap and monitor photodiodes of an optical link. A balanced photocurrent between inp and inn gives a differential output voltage of about 20 kOhm times the current, with more than 40 MHz of bandwidth into 1 pF a side. It runs from 3.0 to 3.6 V between -40 and 85 C on IHP SG13G2, with sg13_hv MOS devices, rsil feedback resistors and cap_cmim capacitors.

The figures at the named corners come from `signoff run signoff/inctia.toml`, whose table is in the README. In those runs ota_amp, the OTA core with its four boosters, is simulated from its extracted layout, and cmfb, bias and the feedback network from their schematics with estimated wire loads. The crossing figures come from `make crossings`, which simulates every block from its schematic. No figure comes from the behavioural model yet. Offset is untrimmed.

## Operation

The amplifier is a telescopic cascode OTA with gain-boosted NMOS and PMOS cascodes, closed by 10.44 kOhm of rsil and 0.33 pF of cap_cmim from each output to the opposite input. The OTA has no output buffer, so its output also sinks the feedback current, and the transimpedance is 2 (Rf - 1/gm) rather than 2 Rf. A common-mode loop holds inputs and outputs at the voltage of the vcm pin, and the bias block derives every bias line from 10 uA on ibias.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | photocurrent summing nodes, held at vcm |
| outp, outn | output | differential output at vcm, for 1 pF a side |
| vcm | input | common-mode reference, 1.5 V |
| ibias | input | 10 uA sunk into a diode-connected NMOS |

## Electrical characteristics

Conditions: photodiode model of 1 pF and 50 Ohm on each input, 1 pF on each output, vcm at 1.5 V through 1 kOhm, 10 uA on ibias. tt is tt, 3.3 V, 27 C; slow_cold is ss, 3.0 V, -40 C with wcs passives; fast_hot is ff, 3.6 V, 85 C with bcs passives. Every figure is from the extracted ota_amp with schematic cmfb and bias.

| parameter | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| transimpedance at 1 MHz (kOhm) | 20.26 | 18.32 | 20.54 | 16 to 24 |
| -3 dB bandwidth (MHz) | 58.3 | 58.5 | 62.4 | 40 or more |
| input current noise, 1 kHz to 40 MHz (nA rms) | 6.77 | 6.16 | 7.45 | 12 or less |
| input current noise at 10 MHz (pA/rtHz) | 0.97 | | | 1.1 or less (stretch) |
| OTA open-loop DC gain (dB) | 120.8 | 122.4 | 117.2 | 90 or more |
| step overshoot, 10 uA (%) | 2.5 | 1.2 | 5.1 | 15 or less |
| settling to 0.1 % (ns) | 21.2 | 20.6 | 27.9 | 60 or less |
| output common mode settled after the supply ramp (us) | 0 | 0 | 0 | 2 or less |
| supply current at 3.3 V (mA) | 1.502 | | | 3 or less |
| output offset, sigma of 30 mismatch samples (mV) | 1.95 | | | 6 or less (stretch) |
| settling of a 10 uA step 200 ns after a 100 uA overload (ns) | 21.2 | 20.8 | 27.9 | 60 or less |
| output common mode back within 50 mV after the overload (us) | 0.19 | 0.25 | 0.12 | 2 or less |
| common-mode loop phase margin (degrees) | 87.2 | 96.7 | 83.4 | 45 or more |

The common-mode loop crosses over at 23.2 MHz at tt. Over 30 mismatch samples at tt the output common mode settles within 50 mV of 1.5 V in every sample, and 9 us after the supply ramp it lies between -21 and +33 mV of 1.5 V.

## Overload

A tap photodiode can carry ten times full scale while the link starts. During a 100 uA pulse one output falls near 0.25 V, the output common mode drops by 0.35 to 0.55 V, and a clamp on vcmfb keeps the common-mode loop from winding up. The common mode recovers within 0.25 us of the pulse's end, and a normal step 200 ns later settles as fast as without the overload.

![overload](plots/overload.png)

Under 100 uA of steady photocurrent at fast_hot (3.6 V) no device sees more than 2.91 V from gate to source, 2.89 V from gate to drain or 3.16 V from drain to source, against the kit's 3.3 V for sg13_hv gates. At ff, 85 C, 3.6 V with wcs passives the figures are 2.93, 2.91 and 3.17 V (schematic).

## Temperature, sheet and process crossings

rsil moves by +3100 ppm/K, and its sheet spreads from 6.02 to 7.98 Ohm per square. Its spread over the full ranges is about 2 to 1 against the transimpedance window's 1.5 to 1, so some crossings of sheet and temperature miss the window. Rf is centred so that the typical sheet holds the window at both temperature ends, with about 0.1 % of margin at each end. rppd would hold the window at every crossing and is the documented alternative.

| crossing (schematic) | transimpedance (kOhm) | bandwidth (MHz) | overshoot (%) | settling (ns) |
|---|---|---|---|---|
| ss, -40 C, 3.0 V, bcs | 13.71 (missed) | 87.9 | 6.8 | 20.9 |
| ss, 85 C, 3.0 V, wcs | 27.36 (missed) | 39.47 (missed) | 0.5 | 28.9 |
| ff, -40 C, 3.6 V, bcs | 13.75 (missed) | 89.6 | 6.2 | 20.3 |
| ff, 85 C, 3.0 V, wcs | 27.40 (missed) | 39.53 (missed) | 0.4 | 28.1 |
| ff, 85 C, 3.6 V, wcs | 27.41 (missed) | 39.50 (missed) | 0.3 | 27.9 |
| ss, -40 C, 3.0 V, typical passives | 16.02 | 71.9 | 3.5 | 21.9 |
| ss, 85 C, 3.0 V, typical passives | 23.93 | 49.4 | 2.5 | 24.9 |
| ff, -40 C, 3.6 V, typical passives | 16.05 | 72.7 | 3.0 | 17.1 |
| ff, 85 C, 3.6 V, typical passives | 23.98 | 49.7 | 2.0 | 24.6 |

At every crossing the OTA gain stays at 112 dB or more, the step after an overload settles within 29.3 ns, the common-mode loop keeps 75 degrees of phase margin, and every device of ota_amp keeps 84 mV or more of VDS - VDSAT. The typical sheet at tt gives 16.04 kOhm at -40 C and 23.95 kOhm at 85 C (extracted ota_amp).

## Noise

At tt the input-referred noise is 6.77 nA rms from 1 kHz to 40 MHz at a supply current of 1.502 mA, or 4.5 nA rms per milliampere. The shares below come from one run of the tia_noise deck on the schematic of the first circuit (6.86 nA rms in all, before the overload repairs), with the integrated contribution of every device printed (noise2 plot of ngspice). They add in power. They have not been measured on the extracted layout.

| source | nA rms | share of the power |
|---|---|---|
| feedback rsil, both sides | 5.83 | 72 % |
| input pair | 2.61 | 15 % |
| PMOS loads | 2.27 | 11 % |
| boosters | 1.01 | 2 % |
| cascodes, tail, cmfb and bias | 0.04 | below 0.1 % |

Below about 100 kHz the flicker noise of the devices and resistors dominates the density.

## Layout

ota_amp measures 82 by 177 um (14,513 um2). The input pair is drawn as A B B A with a dummy at each end, the cascodes and loads are mirrored about the pair's axis, and the boosters of each kind sit side by side in the same orientation, with the bias and supply trunks drawn on both sides so that both see the same surroundings. DRC and LVS are clean under `signoff run signoff/ota_amp.toml`, and the project's own check finds every N+ area within 10.3 um of a substrate tie and no wide-line spacing violation (`make layout-rules`). cmfb, bias and the feedback network are not drawn yet.

![ota_amp layout](plots/ota_amp_layout.png)

## Curves

The curves come from the tt, slow_cold and fast_hot runs of `signoff run signoff/inctia.toml`, drawn by `make plots`.

![transimpedance](plots/transimpedance.png)

![input current noise](plots/noise.png)

![step response](plots/step.png)

![pulse train](plots/pulse.png)

## Not yet characterised

The behavioural model and the second range are not built, and cmfb and bias have no layout, so no figure here comes from the model or from their extracted netlists. signoff/pending lists every open item.

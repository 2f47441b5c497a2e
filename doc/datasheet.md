# inctia datasheet

inctia is a fully differential transimpedance amplifier for the tap and monitor photodiodes of an optical link. A balanced photocurrent between inp and inn gives a differential output voltage of about 20 kOhm times the current, with more than 40 MHz of bandwidth into 1 pF a side. It runs from 3.0 to 3.6 V between -40 and 85 C on IHP SG13G2, with sg13_hv MOS devices, rsil feedback resistors and cap_cmim capacitors.

Every figure on this page comes from the schematic: the xschem netlists of the leaf cells with estimated wire loads, and no layout. None comes from the behavioural model or an extracted layout yet. The corner figures come from `signoff run signoff/inctia.toml`, whose table is in the README. Offset is untrimmed.

## Operation

The amplifier is a telescopic cascode OTA with gain-boosted NMOS and PMOS cascodes, closed by 10.43 kOhm of rsil and 0.33 pF of cap_cmim from each output to the opposite input. The OTA has no output buffer, so its output also sinks the feedback current, and the transimpedance is 2 (Rf - 1/gm) rather than 2 Rf. A common-mode loop holds inputs and outputs at the voltage of the vcm pin, and the bias block derives every bias line from 10 uA on ibias.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | photocurrent summing nodes, held at vcm |
| outp, outn | output | differential output at vcm, for 1 pF a side |
| vcm | input | common-mode reference, 1.5 V |
| ibias | input | 10 uA sunk into a diode-connected NMOS |

## Electrical characteristics

Conditions: photodiode model of 1 pF and 50 Ohm on each input, 1 pF on each output, vcm at 1.5 V through 1 kOhm, 10 uA on ibias.

| parameter | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| transimpedance at 1 MHz (kOhm) | 20.24 | 18.31 | 20.52 | 16 to 24 |
| -3 dB bandwidth (MHz) | 58.2 | 58.4 | 62.1 | 40 or more |
| input current noise, 1 kHz to 40 MHz (nA rms) | 6.86 | 6.24 | 7.55 | 12 or less |
| input current noise at 10 MHz (pA/rtHz) | 0.97 | | | 1.1 or less (stretch) |
| OTA open-loop DC gain (dB) | 120.8 | 122.7 | 117.2 | 90 or more |
| step overshoot, 10 uA (%) | 2.6 | 1.3 | 5.2 | 15 or less |
| settling to 0.1 % (ns) | 21.2 | 20.7 | 28.1 | 60 or less |
| output common mode settled after the supply ramp (us) | 0 | 0 | 0 | 2 or less |
| supply current at 3.3 V (mA) | 1.415 | | | 3 or less |
| output offset, sigma of 30 mismatch samples (mV) | 2.39 | | | 6 or less (stretch) |

The typical process with the typical rsil sheet gives 16.02 kOhm at -40 C and 23.93 kOhm at 85 C. At the crossings of process, sheet and temperature that the corners above do not cover, the window is missed: ff, -40 C, 3.6 V with the bcs sheet gives 13.73 kOhm, and ss, 85 C, 3.0 V with the wcs sheet gives 27.34 kOhm with 39.5 MHz of bandwidth (`signoff sim`, recorded in the design review under R4). rsil moves by +3100 ppm/K, and its spread over the full ranges is about 2 to 1 against the window's 1.5 to 1. rppd would hold the window at every crossing and is the documented alternative.

## Noise

At tt the input-referred noise is 6.88 nA rms from 1 kHz to 40 MHz at a supply current of 1.415 mA, or 4.9 nA rms per milliampere. The shares below come from one run of the tia_noise deck at tt with the integrated contribution of every device printed (noise2 plot of ngspice). They add in power.

| source | nA rms | share of the power |
|---|---|---|
| feedback rsil, both sides | 5.83 | 72 % |
| input pair | 2.61 | 15 % |
| PMOS loads | 2.27 | 11 % |
| boosters | 1.01 | 2 % |
| cascodes, tail, cmfb and bias | 0.04 | below 0.1 % |

Below about 100 kHz the flicker noise of the devices and resistors dominates the density.

## Curves

The curves come from the tt, slow_cold and fast_hot runs of `signoff run signoff/inctia.toml`, drawn by `make plots`.

![transimpedance](plots/transimpedance.png)

![input current noise](plots/noise.png)

![step response](plots/step.png)

![pulse train](plots/pulse.png)

## Not yet characterised

The layout, the extracted netlist, the behavioural model and the second range are not built yet, so no figure here comes from them. signoff/pending lists every open item.

# inctia

inctia is a fully differential photocurrent transimpedance amplifier for the tap and monitor photodiodes of an optical link. It turns a balanced photocurrent into a differential voltage with about 20 kOhm of transimpedance and more than 40 MHz of bandwidth. It is built on IHP SG13G2 from sg13_hv MOS devices, rsil resistors and cap_cmim capacitors, and runs from 3.0 to 3.6 V between -40 and 85 C.

The amplifier is a telescopic cascode OTA whose four cascodes are gain boosted. All of the main branch current flows through the input pair, so the noise per milliampere is lower than that of a folded-cascode front end. Each NMOS cascode is held by a folded-cascode booster with a PMOS input, and each PMOS cascode by one with an NMOS input. A common-mode loop with source-follower sensing holds the inputs and outputs at the voltage of the vcm pin.

## Block diagram

```
          +----- Rf (rsil) || Cf (cap_cmim) -----+
          |                                      |
  inp ----+---> inp                       outn --+---> outn
                      ota_amp
  inn ----+---> inn   ota_core            outp --+---> outp
          |           boost_n x2, boost_p x2     |
          +----- Rf (rsil) || Cf (cap_cmim) -----+

  cmfb   senses outp and outn through followers, compares with vcm, drives vcmfb
  bias   takes 10 uA on ibias and makes vbp, vbnc, vbpc, vrefn and vrefp
```

A current that flows into inp and out of inn leaves through the feedback resistors, so V(outp) - V(outn) is about 2 (Rf - 1/gm) times the current. Rf is 10.4 kOhm of rsil a side, shunted by 0.33 pF.

| block | kind | file |
|---|---|---|
| ota_core | xschem leaf | xschem/ota_core.sch |
| boost_n | xschem leaf | xschem/boost_n.sch |
| boost_p | xschem leaf | xschem/boost_p.sch |
| cmfb | xschem leaf | xschem/cmfb.sch |
| bias | xschem leaf | xschem/bias.sch |
| ota_amp | SPICE, and the drawn layout | spice/ota_amp.spice, layout/ota_amp.tcl |
| tia | SPICE | spice/tia.spice |

The leaf schematics are drawn by hand in xschem, with the reason for each size beside its device, and each is the one source of its netlist. ota_amp, the core with its four boosters, is drawn in Magic by layout/ota_amp.tcl from the kit's device generators: the input pair as A B B A with dummies at both ends, the two halves mirrored about the pair's axis, and both boosters of each kind side by side in the same orientation. cmfb, bias and the feedback network stay schematic, with estimated wire loads, until the specification stands.

![ota_amp layout](doc/plots/ota_amp_layout.png)

## Results

Every figure below is simulated by `signoff run signoff/inctia.toml` at the corners named in the column heads: tt is tt, 3.3 V, 27 C; slow_cold is ss, 3.0 V, -40 C with wcs passives; fast_hot is ff, 3.6 V, 85 C with bcs passives. Each bench simulates ota_amp from its extracted layout (Magic extraction with wiring capacitance) and cmfb, bias and the feedback network from their schematics with estimated wire loads. signoff marks such a figure "on the schematic", because cmfb and bias have no layout yet. The other column holds the crossings that temperature or supply reach from a named corner, the typical sheet at both temperature ends, and the mismatch samples. The offset is untrimmed, a sigma over 30 fixed-seed mismatch samples. Rows marked not built have no bench yet, and they and every missed row are listed in signoff/pending.

<!-- results: written by scripts/results_table.tcl from the last signoff run -->
| row | limit | unit | tt | slow_cold | fast_hot | other |
|---|---|---|---|---|---|---|
| transimpedance | 16 to 24 | kOhm | 20.26 | 18.32 | 20.54 |  |
| bandwidth | >= 40 | MHz | 58.34 | 58.49 | 62.44 |  |
| noise | <= 12 | nA rms | 6.764 | 6.158 | 7.447 |  |
| ota_gain | >= 90 | dB | 120.8 | 122.4 | 117.2 |  |
| step_overshoot | <= 15 | % | 2.529 | 1.206 | 5.134 |  |
| step_settling | <= 60 | ns | 21.18 | 20.6 | 27.88 |  |
| startup_cm | <= 2 | us | 0 | 0 | 0 |  |
| supply_current | <= 3 | mA | 1.502 |  |  |  |
| function_scale_typical | 16 to 24 | kOhm | 20.26 |  |  |  |
| function_clean_typical | <= 1 | % | 3.658e-5 |  |  |  |
| function_scale | 16 to 24 | kOhm | 20.26 | 18.32 | 20.54 |  |
| function_clean | <= 1 | % | 3.658e-5 | 1.842e-6 | 0.0003267 |  |
| booster_ncas_p | <= 20 | % | 0.0316 | 0.03729 | 0.03025 |  |
| booster_ncas_n | <= 20 | % | 0.03263 | 0.03837 | 0.0313 |  |
| booster_pcas_p | <= 20 | % | 0.008204 | 0.008049 | 0.008625 |  |
| booster_pcas_n | <= 20 | % | 0.008224 | 0.008071 | 0.008646 |  |
| cm_loop | <= 20 | % | 7.662 | 6.301 | 8.988 |  |
| model_bandwidth | <= 10 | % | not built | | | |
| logic_bench | <= 0 |  | not built | | | |
| logic_reset | <= 0 |  | not built | | | |
| logic_routing | <= 0 |  | not built | | | |
| logic_slack_slow_setup | >= 0 | ns | not built | | | |
| logic_slack_slow_hold | >= 0 | ns | not built | | | |
| logic_slack_fast_setup | >= 0 | ns | not built | | | |
| logic_slack_fast_hold | >= 0 | ns | not built | | | |
| offset (stretch) | <= 6 | mV |  |  |  | 1.951 (tt, sigma of 30 samples) |
| spot_noise (stretch) | <= 1.1 | pA/rtHz | 0.9689 |  |  |  |
| transimpedance_typical_sheet | 16 to 24 | kOhm |  |  |  | 16.04 (tt temp=-40), 23.95 (tt temp=85) |
| overload_settling | <= 60 | ns | 21.23 | 20.81 | 27.88 |  |
| overload_cm | <= 2 | us | 0.1879 | 0.2548 | 0.1167 |  |
| stress_vgs | <= 3.3 | V |  |  | 2.91 |  |
| stress_vgd | <= 3.3 | V |  |  | 2.889 |  |
| stress_vds | <= 3.3 | V |  |  | 3.157 |  |
| cm_phase_margin | >= 45 | deg | 87.23 | 96.66 | 83.42 |  |
| startup_cm_mismatch | <= 2 | us |  |  |  | 0 (worst of 30 samples at tt) |
| transimpedance_slow_hot | 16 to 24 | kOhm |  |  |  | 27.36 (slow_cold temp=85) |
| bandwidth_slow_hot | >= 40 | MHz |  |  |  | 39.57 (slow_cold temp=85) |
| step_settling_slow_hot | <= 60 | ns |  |  |  | 28.91 (slow_cold temp=85) |
| transimpedance_fast_cold | 16 to 24 | kOhm |  |  |  | 13.75 (fast_hot temp=-40) |
| bandwidth_fast_cold | >= 40 | MHz |  |  |  | 89.97 (fast_hot temp=-40) |
| step_overshoot_fast_cold | <= 15 | % |  |  |  | 6.206 (fast_hot temp=-40) |
| transimpedance_fast_low | 16 to 24 | kOhm |  |  |  | 20.54 (fast_hot vdd=3.0) |
| bandwidth_fast_low | >= 40 | MHz |  |  |  | 62.41 (fast_hot vdd=3.0) |
| step_overshoot_fast_low | <= 15 | % |  |  |  | 5.259 (fast_hot vdd=3.0) |
| step_settling_fast_low | <= 60 | ns |  |  |  | 28.02 (fast_hot vdd=3.0) |
| overload_settling_fast_low | <= 60 | ns |  |  |  | 28 (fast_hot vdd=3.0) |
<!-- end of results -->

The main job, `make`, runs the 64-bit photocurrent pulse train at tt.

## Ports of tia

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | photocurrent summing nodes, held at the vcm voltage |
| outp, outn | output | differential output at the vcm voltage, each loaded by 1 pF |
| vcm | input | common-mode reference, 1.5 V |
| ibias | input | 10 uA sunk into a diode-connected NMOS |

## Building and testing

You need the chip tools that this machine image provides: ngspice, xschem, Magic, KLayout, Tcl, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make           # netlist the schematics, draw ota_amp and run the pulse train at tt
make test      # the tests that CI runs: measurement and layout-rule tests, then signoff run on every configuration
```

`.ci/run` installs the Debian packages it needs and calls `make test`. Other targets:

| target | what it does |
|---|---|
| `make layout` | draws ota_amp in Magic (build/layout/ota_amp.gds) and writes the netlist that LVS compares it with |
| `make layout-rules` | the project's own check of LU.b and the wide-line spacing rules on the layout |
| `make opreport CORNER=tt` | VDS - VDSAT and VGS of every MOS device after a settled transient, on the schematic |
| `make crossings` | the shortest bench of each block at the crossings of process, passives, supply and temperature (crossings/crossings.toml, outside CI) |
| `make step-tolerance` | tia_step at reltol 1e-5 and 1e-4, with the CPU time of each |
| `make rsil-noise` | one rsil strip in .noise against 4kT/R |
| `make results` | writes the table above from the last signoff run |
| `make plots` | the datasheet's curves (needs gnuplot) and the layout picture (KLayout) |

The layout picture is drawn by scripts/layout_plot.py, the one script that is not Tcl, because KLayout runs its scripts in Python or Ruby.

While you design, `signoff sim signoff/inctia.toml BENCH --corner tt` runs one bench at one corner.

## Documents

- doc/datasheet.md: the datasheet.
- doc/design_notes.md: design failures met on the way, with their causes and fixes.
- doc/design_review.rst: the faults found in the plan and the test or run that covers each.
- signoff/pending: every row, cell and fault that is not met or not built yet.

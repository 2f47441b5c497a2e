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
| ota_amp | SPICE | spice/ota_amp.spice |
| tia | SPICE | spice/tia.spice |

The leaf schematics are typed out by xschem/gen_schematic.tcl from the cell descriptions in cells/, which hold each device with the reason for its size. Edit a .cir file and run `make schematics`.

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells with estimated wire loads, no layout), simulated by `signoff run signoff/inctia.toml` at the corners named in the column heads: tt is tt, 3.3 V, 27 C; slow_cold is ss, 3.0 V, -40 C with wcs passives; fast_hot is ff, 3.6 V, 85 C with bcs passives. The offset is untrimmed, a sigma over 30 fixed-seed mismatch samples. Rows marked not built have no bench yet and are listed in signoff/pending.

<!-- results: written by scripts/results_table.tcl from the last signoff run -->
| row | limit | unit | tt | slow_cold | fast_hot | other |
|---|---|---|---|---|---|---|
| transimpedance | 16 to 24 | kOhm | 20.24 | 18.31 | 20.52 |  |
| bandwidth | >= 40 | MHz | 58.17 | 58.39 | 62.13 |  |
| noise | <= 12 | nA rms | 6.858 | 6.242 | 7.547 |  |
| ota_gain | >= 90 | dB | 120.8 | 122.7 | 117.2 |  |
| step_overshoot | <= 15 | % | 2.641 | 1.306 | 5.237 |  |
| step_settling | <= 60 | ns | 21.23 | 20.67 | 28.09 |  |
| startup_cm | <= 2 | us | 0 | 0 | 0 |  |
| supply_current | <= 3 | mA | 1.415 |  |  |  |
| function_scale_typical | 16 to 24 | kOhm | 20.24 |  |  |  |
| function_clean_typical | <= 1 | % | 4.358e-5 |  |  |  |
| function_scale | 16 to 24 | kOhm | 20.24 | 18.31 | 20.52 |  |
| function_clean | <= 1 | % | 4.358e-5 | 2.745e-6 | 0.000376 |  |
| booster_ncas_p | <= 20 | % | 0.005367 | 0.00765 | 0.1327 |  |
| booster_ncas_n | <= 20 | % | 0.005367 | 0.00765 | 0.1327 |  |
| booster_pcas_p | <= 20 | % | 0.4291 | 0.6806 | 0.3885 |  |
| booster_pcas_n | <= 20 | % | 0.4291 | 0.6806 | 0.3885 |  |
| cm_loop | <= 20 | % | 7.344 | 5.873 | 8.806 |  |
| model_bandwidth | <= 10 | % | not built | | | |
| logic_bench | <= 0 |  | not built | | | |
| logic_reset | <= 0 |  | not built | | | |
| logic_routing | <= 0 |  | not built | | | |
| logic_slack_slow_setup | >= 0 | ns | not built | | | |
| logic_slack_slow_hold | >= 0 | ns | not built | | | |
| logic_slack_fast_setup | >= 0 | ns | not built | | | |
| logic_slack_fast_hold | >= 0 | ns | not built | | | |
| offset (stretch) | <= 6 | mV |  |  |  | 2.39 (tt, sigma of 30 samples) |
| spot_noise (stretch) | <= 1.1 | pA/rtHz | 0.9746 |  |  |  |
| transimpedance_typical_sheet | 16 to 24 | kOhm |  |  |  | 16.02 (tt temp=-40), 23.93 (tt temp=85) |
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

You need the chip tools that this machine image provides: ngspice, xschem, Tcl, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make           # netlist the schematics and run the pulse train at tt
make test      # the tests that CI runs: measurement tests, then signoff run on every configuration
```

`.ci/run` installs the Debian packages it needs and calls `make test`. Other targets:

| target | what it does |
|---|---|
| `make opreport CORNER=tt` | VDS - VDSAT and VGS of every MOS device after a settled transient |
| `make step-tolerance` | tia_step at reltol 1e-5 and 1e-4, with the CPU time of each |
| `make rsil-noise` | one rsil strip in .noise against 4kT/R |
| `make schematics` | types the leaf schematics out again from cells/ |
| `make results` | writes the table above from the last signoff run |

While you design, `signoff sim signoff/inctia.toml BENCH --corner tt` runs one bench at one corner.

## Documents

- doc/datasheet.md: the datasheet.
- doc/design_notes.md: design failures met on the way, with their causes and fixes.
- doc/design_review.rst: the faults found in the plan and the test or run that covers each.
- signoff/pending: every row, cell and fault that is not met or not built yet.

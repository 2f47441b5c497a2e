# inctia

inctia is a fully differential photocurrent transimpedance amplifier for the tap and monitor photodiodes of an optical link. It turns a balanced photocurrent into a differential voltage with about 20 kOhm of transimpedance and more than 40 MHz of bandwidth. It is built on IHP SG13G2 from sg13_hv MOS devices, rsil resistors and cap_cmim capacitors, and runs from 3.0 to 3.6 V between -40 and 85 C.

The amplifier is a telescopic cascode OTA whose four cascodes are gain boosted. All of the main branch current flows through the input pair, which runs in moderate inversion, so the OTA (tail and boosters) draws 0.44 mA for 6.90 nA rms of input noise at tt (signoff run of signoff/inctia.toml). Each NMOS cascode is held by a folded-cascode booster with a PMOS input, and each PMOS cascode by one with an NMOS input. A common-mode loop with source-follower sensing holds the inputs and outputs at the voltage of the vcm pin.

A second range of about 5 kOhm switches a branch of rppd and cap_cmim in parallel with each feedback network through an sg13_hv switch, driven by a cascoded level shifter. A range controller in SystemVerilog on a 1.2 V supply synchronises range_sel to clk, switches the range and holds data_valid low while the output settles. A Verilog-A model for OpenVAF takes its parameters from block simulations and runs the long photocurrent records. doc/datasheet.md is the user's document.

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

A current that flows into inp and out of inn leaves through the feedback resistors, so V(outp) - V(outn) is about 2 (Rf - 1/gm) times the current. Rf is 10.5 kOhm of rsil a side, shunted by 0.32 pF. An anti-parallel pair of PMOS diodes between inp and inn, off in normal use, carries what the outputs cannot sink under an overload, so that the summing nodes stay inside the supply and, at tt, slow_cold and fast_hot, the output keeps its sign.

| block | kind | file |
|---|---|---|
| ota_core | xschem leaf | xschem/ota_core.sch |
| boost_n | xschem leaf | xschem/boost_n.sch |
| boost_p | xschem leaf | xschem/boost_p.sch |
| cmfb | xschem leaf | xschem/cmfb.sch |
| bias | xschem leaf | xschem/bias.sch |
| range_switch | xschem leaf | xschem/range_switch.sch |
| level_shifter | xschem leaf | xschem/level_shifter.sch |
| input_clamp | xschem leaf | xschem/input_clamp.sch |
| ota_amp | SPICE, and the drawn layout | spice/ota_amp.spice, layout/ota_amp.tcl |
| tia_amp | SPICE | spice/tia_amp.spice |
| range_ctrl | SystemVerilog, through the stock OpenROAD flow | rtl/range_ctrl.sv, flow/ |
| tia | SPICE | spice/tia.spice |
| behavioural model | Verilog-A for OpenVAF | model/inctia.va |

The leaf schematics are drawn by hand in xschem, with the reason for each size beside its device, and each is the one source of its netlist. ota_amp, the core with its four boosters, is drawn in Magic by layout/ota_amp.tcl from the kit's device generators: the input pair as A B B A with dummies at both ends, the two halves mirrored about the pair's axis, and both boosters of each kind side by side in the same orientation. cmfb, bias, the input clamp and the feedback network stay schematic, with estimated wire loads, until the specification stands.

![ota_amp layout](doc/plots/ota_amp_layout.png)

## Building and testing

You need the chip tools that this machine image provides: ngspice, xschem, Magic, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the stock flow under $FLOW_HOME, Tcl, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

Run these two commands as root from the repository's root. The first installs the Debian packages and then runs the main job, `make`, which netlists the schematics, draws ota_amp, builds the controller and the model, and runs the 64-bit photocurrent pulse train at tt. The second runs the tests that CI runs.

```
apt-get update && apt-get install -y make tcl tcllib gnuplot-nox && make
make test      # measurement and layout-rule tests, then signoff run on every configuration
```

The benches read what `make` builds, so run it before your first `signoff sim`, which otherwise stops on missing netlists. After that, `signoff sim signoff/inctia.toml BENCH --corner tt` runs one bench at one corner while you design, and `make netlists` writes the netlists again after you change a schematic. gnuplot-nox is gnuplot without X, which is all that `make plots` needs.

`.ci/run` installs the same packages and calls `make test`. Other targets:

| target | what it does |
|---|---|
| `make layout` | draws ota_amp in Magic (build/layout/ota_amp.gds) and writes the netlist that LVS compares it with |
| `make logic-netlist` | runs the range controller through the stock OpenROAD flow and converts its netlist to the kit's standard cells for ngspice (build/logic/range_ctrl.spice) |
| `make model` | compiles the behavioural model with OpenVAF (build/model/inctia.osdi) |
| `make records` | PRBS15 records of 32767 bits on the model in both ranges at the three corners, outside CI (build/records/records.txt) |
| `make layout-rules` | the project's own check of LU.b and the wide-line spacing rules on the layout |
| `make opreport CORNER=tt` | VDS - VDSAT and VGS of every MOS device after a settled transient, on the schematic |
| `make crossings` | the shortest bench of each block at the crossings of process, passives, supply and temperature (crossings/crossings.toml, outside CI) |
| `make step-tolerance` | tia_step at reltol 1e-5 and 1e-4, with the CPU time of each |
| `make rsil-noise` | one rsil strip in .noise against 4kT/R |
| `make results` | writes the results table below from the last signoff run |
| `make plots` | the datasheet's curves (needs gnuplot) and the layout picture (KLayout) |

The layout picture is drawn by scripts/layout_plot.py, the one script that is not Tcl, because KLayout runs its scripts in Python or Ruby.

## Results

Every figure below is simulated by `signoff run signoff/inctia.toml` at the corners named in the column heads: tt is tt, 3.3 V, 27 C; slow_cold is ss, 3.0 V, -40 C with wcs passives; fast_hot is ff, 3.6 V, 85 C with bcs passives. Each bench simulates ota_amp from its extracted layout (Magic extraction with wiring capacitance) and cmfb, bias, the input clamp, the feedback networks, the range switches and the level shifter from their schematics with estimated wire loads, with no shunt on any node. The overload rows run ten times full scale in each range (100 uA and 400 uA) for 200 ns. signoff marks such a figure "on the schematic", because those blocks have no layout yet. The model rows come from model_ac, which simulates the blocks at each corner and compares the Verilog-A model with the transistors. The logic rows come from Icarus (range_logic) and from the stock OpenROAD flow (range_flow), and repeat in every corner column because neither depends on the analog corner. The range rows come from tia_function, which runs the controller's routed netlist on the kit's standard-cell transistors with the whole amplifier. The other column holds the crossings that temperature or supply reach from a named corner, the typical sheet at both temperature ends, and the mismatch samples. The offset is untrimmed, a sigma over 30 fixed-seed mismatch samples. Every missed row is listed in signoff/pending.

<!-- results: written by scripts/results_table.tcl from the last signoff run -->
| row | limit | unit | tt | slow_cold | fast_hot | other | result |
|---|---|---|---|---|---|---|---|
| transimpedance | 16 to 24 | kOhm | 20.27 | 18.32 | 20.55 |  | met |
| bandwidth | >= 40 | MHz | 58.96 | 60.25 | 61.26 |  | met |
| noise | <= 12 | nA rms | 6.901 | 6.275 | 7.593 |  | met |
| ota_gain | >= 90 | dB | 122.7 | 124.5 | 119 |  | met |
| step_overshoot | <= 15 | % | 6.566 | 4.681 | 9.782 |  | met |
| step_settling | <= 60 | ns | 31 | 28.49 | 31.44 |  | met |
| startup_cm | <= 2 | us | 0 | 0 | 0 |  | met |
| supply_current | <= 3 | mA | 0.7211 |  |  |  | met |
| function_scale_typical | 16 to 24 | kOhm | 20.27 |  |  |  | met |
| function_clean_typical | <= 1 | % | 0.001344 |  |  |  | met |
| function_scale | 16 to 24 | kOhm | 20.27 | 18.32 | 20.55 |  | met |
| function_clean | <= 1 | % | 0.001344 | 0.0003337 | 0.006083 |  | met |
| booster_ncas_p | <= 20 | % | 1.561 | 0.2188 | 3.08 |  | met |
| booster_ncas_n | <= 20 | % | 0.4293 | 0.04685 | 1.818 |  | met |
| booster_pcas_p | <= 20 | % | 2.169 | 3.477 | 1.332 |  | met |
| booster_pcas_n | <= 20 | % | 0.0005394 | 0.2956 | 0.0005603 |  | met |
| cm_loop | <= 20 | % | 5.572 | 4.433 | 6.987 |  | met |
| model_bandwidth | <= 10 | % | 0.3552 | 0.398 | 0.4421 |  | met |
| logic_bench | <= 0 |  | 0 | 0 | 0 |  | met |
| logic_reset | <= 0 |  | 0 | 0 | 0 |  | met |
| logic_routing | <= 0 |  | 0 | 0 | 0 |  | met |
| logic_slack_slow_setup | >= 0 | ns | 1.637 | 1.637 | 1.637 |  | met |
| logic_slack_slow_hold | >= 0 | ns | 0.2472 | 0.2472 | 0.2472 |  | met |
| logic_slack_fast_setup | >= 0 | ns | 1.851 | 1.851 | 1.851 |  | met |
| logic_slack_fast_hold | >= 0 | ns | 0.0753 | 0.0753 | 0.0753 |  | met |
| offset (stretch) | <= 6 | mV |  |  |  | 1.338 (tt, sigma of 30 samples) | met |
| spot_noise (stretch) | <= 1.1 | pA/rtHz | 0.9688 |  |  |  | met |
| transimpedance_typical_sheet | 16 to 24 | kOhm |  |  |  | 16.02 (tt temp=-40), 23.98 (tt temp=85) | met |
| overload_settling | <= 60 | ns | 30.92 | 28.45 | 31.39 |  | met |
| overload_cm | <= 2 | us | 0.05136 | 0.04756 | 0.03151 |  | met |
| overload_summing | >= 0 | V | 0.7986 | 0.901 | 0.8049 |  | met |
| overload_sign | >= 0 | V | 1.553 | 1.591 | 1.44 |  | met |
| overload_settling_range2 | <= 60 | ns | 17.58 | 18.79 | 18.06 |  | met |
| overload_cm_range2 | <= 2 | us | 0.02651 | 0.02509 | 0.0255 |  | met |
| overload_summing_range2 | >= 0 | V | 1.018 | 0.9007 | 1.061 |  | met |
| overload_sign_range2 | >= 0 | V | 0.08708 | 0.1638 | 0.1261 |  | met |
| stress_vgs | <= 3.3 | V |  |  |  | 3.002 (tt temp=-40 vdd=3.6), 3.048 (tt temp=85 vdd=3.6), 3.104 (slow_cold temp=-40 vdd=3.6), 3.06 (slow_cold temp=85 vdd=3.6), 2.853 (fast_hot temp=-40 vdd=3.6), 2.948 (fast_hot temp=85 vdd=3.6) | met |
| stress_vgd | <= 3.3 | V |  |  |  | 2.986 (tt temp=-40 vdd=3.6), 3.025 (tt temp=85 vdd=3.6), 3.088 (slow_cold temp=-40 vdd=3.6), 3.037 (slow_cold temp=85 vdd=3.6), 2.837 (fast_hot temp=-40 vdd=3.6), 2.924 (fast_hot temp=85 vdd=3.6) | met |
| stress_vds | <= 3.3 | V |  |  |  | 3.002 (tt temp=-40 vdd=3.6), 3.048 (tt temp=85 vdd=3.6), 3.104 (slow_cold temp=-40 vdd=3.6), 3.06 (slow_cold temp=85 vdd=3.6), 2.969 (fast_hot temp=-40 vdd=3.6), 3.074 (fast_hot temp=85 vdd=3.6) | met |
| supply_current_corners | <= 3 | mA | 0.7211 | 0.6941 | 0.7438 |  | met |
| ota_current | <= 3 | mA | 0.4399 |  |  |  | met |
| noise_typical | <= 12 | nA rms | 6.901 |  |  |  | met |
| cm_phase_margin | >= 45 | deg | 77.49 | 80.34 | 76.08 |  | met |
| cm_phase_margin_range2 | >= 45 | deg | 81.39 | 82.95 | 79.09 |  | met |
| startup_cm_mismatch | <= 2 | us |  |  |  | 0 (worst of 30 samples at tt) | met |
| startup_cm_fast_ramp | <= 2 | us | 0.1508 | 0.1536 | 0.1462 |  | met |
| startup_cm_late_bias | <= 2 | us | 0.1352 | 0.0715 | 0.1508 |  | met |
| transimpedance_slow_hot | 16 to 24 | kOhm |  |  |  | 27.41 (slow_cold temp=85) | **missed**, open |
| bandwidth_slow_hot | >= 40 | MHz |  |  |  | 41.6 (slow_cold temp=85) | met |
| step_settling_slow_hot | <= 60 | ns |  |  |  | 29.8 (slow_cold temp=85) | met |
| transimpedance_fast_cold | 16 to 24 | kOhm |  |  |  | 13.72 (fast_hot temp=-40) | **missed**, open |
| bandwidth_fast_cold | >= 40 | MHz |  |  |  | 86.12 (fast_hot temp=-40) | met |
| step_overshoot_fast_cold | <= 15 | % |  |  |  | 11.37 (fast_hot temp=-40) | met |
| overload_sign_range2_fast_cold | >= 0 | V |  |  |  | -0.1595 (fast_hot temp=-40) | **missed**, open |
| transimpedance_fast_low | 16 to 24 | kOhm |  |  |  | 20.55 (fast_hot vdd=3.0) | met |
| bandwidth_fast_low | >= 40 | MHz |  |  |  | 61.2 (fast_hot vdd=3.0) | met |
| step_overshoot_fast_low | <= 15 | % |  |  |  | 9.886 (fast_hot vdd=3.0) | met |
| step_settling_fast_low | <= 60 | ns |  |  |  | 31.49 (fast_hot vdd=3.0) | met |
| overload_settling_fast_low | <= 60 | ns |  |  |  | 31.44 (fast_hot vdd=3.0) | met |
| transimpedance_range2 | 4 to 6 | kOhm | 4.97 | 5.253 | 4.547 |  | met |
| transimpedance_range2_typical_sheet | 4 to 6 | kOhm |  |  |  | 4.619 (tt temp=-40), 5.211 (tt temp=85) | met |
| noise_range2 | <= 24 | nA rms | 14.33 | 12.13 | 16.66 |  | met |
| bandwidth_range2 | >= 40 | MHz | 61.35 | 53.9 | 71.78 |  | met |
| step_overshoot_range2 | <= 15 | % | 0.1262 | 4.874e-6 | 1.056 |  | met |
| step_settling_range2 | <= 60 | ns | 17.35 | 18.66 | 17.94 |  | met |
| step_scale_range2 | 4 to 6 | kOhm | 4.968 | 5.252 | 4.545 |  | met |
| function_scale_range2 | 4 to 6 | kOhm | 4.968 | 5.252 | 4.545 |  | met |
| function_clean_range2 | <= 1 | % | 1.061e-5 | 1.596e-5 | 1.411e-5 |  | met |
| stress_vgs_range | <= 3.3 | V |  |  |  | 3.002 (tt temp=-40 vdd=3.6), 3.047 (tt temp=85 vdd=3.6), 3.104 (slow_cold temp=-40 vdd=3.6), 3.06 (slow_cold temp=85 vdd=3.6), 2.853 (fast_hot temp=-40 vdd=3.6), 2.948 (fast_hot temp=85 vdd=3.6) | met |
| stress_vgd_range | <= 3.3 | V |  |  |  | 2.986 (tt temp=-40 vdd=3.6), 3.024 (tt temp=85 vdd=3.6), 3.088 (slow_cold temp=-40 vdd=3.6), 3.037 (slow_cold temp=85 vdd=3.6), 2.837 (fast_hot temp=-40 vdd=3.6), 2.924 (fast_hot temp=85 vdd=3.6) | met |
| stress_vds_range | <= 3.3 | V |  |  |  | 3.002 (tt temp=-40 vdd=3.6), 3.087 (tt temp=85 vdd=3.6), 3.104 (slow_cold temp=-40 vdd=3.6), 3.06 (slow_cold temp=85 vdd=3.6), 3.013 (fast_hot temp=-40 vdd=3.6), 3.119 (fast_hot temp=85 vdd=3.6) | met |
| stress_vgs_range2 | <= 3.3 | V |  |  |  | 2.667 (tt temp=-40 vdd=3.6), 2.561 (tt temp=85 vdd=3.6), 2.744 (slow_cold temp=-40 vdd=3.6), 2.604 (slow_cold temp=85 vdd=3.6), 2.613 (fast_hot temp=-40 vdd=3.6), 2.548 (fast_hot temp=85 vdd=3.6) | met |
| stress_vgd_range2 | <= 3.3 | V |  |  |  | 2.667 (tt temp=-40 vdd=3.6), 2.561 (tt temp=85 vdd=3.6), 2.744 (slow_cold temp=-40 vdd=3.6), 2.605 (slow_cold temp=85 vdd=3.6), 2.614 (fast_hot temp=-40 vdd=3.6), 2.548 (fast_hot temp=85 vdd=3.6) | met |
| stress_vds_range2 | <= 3.3 | V |  |  |  | 2.974 (tt temp=-40 vdd=3.6), 3.046 (tt temp=85 vdd=3.6), 3.005 (slow_cold temp=-40 vdd=3.6), 3.017 (slow_cold temp=85 vdd=3.6), 2.969 (fast_hot temp=-40 vdd=3.6), 3.074 (fast_hot temp=85 vdd=3.6) | met |
| operating_point_spare | 1.45 to 1.55 | V | 1.502 | 1.502 | 1.503 |  | met |
| range_function_scale1 | 16 to 24 | kOhm | 20.27 | 18.32 | 20.55 |  | met |
| range_function_scale2 | 4 to 6 | kOhm | 4.97 | 5.254 | 4.547 |  | met |
| range_valid_lead_up | >= 0 | ns | 7.169 | 10.39 | 4.871 |  | met |
| range_valid_lead_down | >= 0 | ns | 1.962 | 1.227 | 2.571 |  | met |
| range_valid_margin_up | >= 0 | ns | 57.09 | 52.27 | 61.37 |  | met |
| range_valid_margin_down | >= 0 | ns | 41.15 | 43.72 | 35.33 |  | met |
| range_reset_mask | >= 80 | ns | 95.52 | 95.85 | 95.36 |  | met |
| model_f3db | >= 40 | MHz | 58.75 | 60.01 | 60.98 |  | met |
| model_noise | <= 12 | nA rms | 7.116 | 6.464 | 7.84 |  | met |
| model_bandwidth_range2 | <= 10 | % | 2.556 | 3.608 | 1.793 |  | met |

| configuration | verdict |
|---|---|
| inctia | SIGNOFF OPEN |
| ota_amp | SIGNOFF OPEN |
<!-- end of results -->

## Ports of tia

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | photocurrent summing nodes, held at the vcm voltage |
| outp, outn | output | differential output at the vcm voltage, each loaded by 1 pF |
| vcm | input | common-mode reference, 1.5 V |
| ibias | input | 10 uA sunk into a diode-connected NMOS |
| vddl | supply | 1.2 V logic supply (1.08 to 1.32 V) |
| clk | input | range controller clock, 100 MHz at most |
| rst_n | input | asynchronous reset, active low |
| range_sel | input | asynchronous range request, 1 for the second range |
| data_valid | output | high when the output has settled in the present range |

## Documents

- doc/datasheet.md: the datasheet.
- doc/design_notes.md: design failures met on the way, with their causes and fixes.
- doc/design_review.rst: the faults found in the plan and the test or run that covers each.
- signoff/pending: every row, cell and fault that is not met or not built yet.

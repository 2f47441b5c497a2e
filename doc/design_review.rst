Design review
=============

The plan of inctia was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is kept with its failing case, its severity, the fix, and the test or run that covers it. A second review of the plan added S1 and S2, a review of the first circuit added R9 to R12, and a review of the landed project (second range, level shifter, controller, model, drawn ota_amp), tried from a fresh clone and measured against a folded-cascode front end of the same bandwidth, added R13 to R20. A review of the re-biased circuit at its limits and of the plan for power-down, the feedback variants and the whole macro added R21 to R30. tt is tt, 3.3 V, 27 C, slow_cold is ss, 3.0 V, -40 C with wcs passives, and fast_hot is ff, 3.6 V, 85 C with bcs passives.

Two runs give the figures of R9 to R12 and of the rows updated with them. ``signoff run signoff/inctia.toml`` simulates the extracted ota_amp with cmfb and bias from their schematics. ``make crossings`` (crossings/crossings.toml, outside CI) simulates every block from its schematic at the three named corners and at nine crossings: ss at -40 C and 85 C (3.0 V), and ff at -40 C (3.6 V) and 85 C (3.0 V and 3.6 V), each with bcs, wcs or typical passives.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R1
     - Comparing the follower-shifted output midpoint directly with vcm holds the outputs near 2.4 V.
     - serious
     - vcm passes through a third follower matched to the sensing ones; the comparing pair is PMOS.
     - op_report (``make opreport``): output common mode 1.5018 V at tt, 1.5017 V at slow_cold, 1.502 V at fast_hot; pair gates 0.6918 and 0.6903 V at tt. tia_startup and cm_step meet their rows at all three corners in ``signoff run signoff/inctia.toml``. Closed.
   * - R2
     - Cf of 0.2 pF with 1.25 pF at the input gives about 19 % overshoot at tt and 23 to 25 % at the fast corner.
     - serious
     - Cf of 0.33 pF (cap_cmim 14.7 x 14.7 um).
     - ``signoff run`` with the second-range branch present and switched off: step overshoot 3.0 % at tt and 5.8 % at fast_hot, bandwidth 58.1 MHz at tt (2.5 %, 5.1 % and 58.3 MHz before the branch). ``make crossings``: the highest overshoot of any crossing is 6.8 % at ss, -40 C, 3.0 V, bcs (87.9 MHz). Closed.
   * - R3
     - A fixed vrefn or vrefp leaves the input pair or the loads near triode at the corners, costing 6 to 13 dB of gain.
     - moderate
     - vrefn from a replica input device plus 0.35 V across rppd; vrefp from a PMOS load replica diode (see the design notes).
     - ``make crossings`` runs op_report at every corner and crossing: every device of ota_amp, core and boosters, keeps 84 mV or more of VDS - VDSAT (ss, -40 C, any passives; see R11). ota_gain is 112.0 dB or more there, the least at ff, 85 C, 3.0 V, wcs. Closed.
   * - R4
     - rsil spreads 1.97 to 1 over the ranges against a 1.5 to 1 window, so some crossings miss the transimpedance window.
     - serious
     - rsil stays, as the specification names it; Rf is centred on 2 (Rf - 1/gm) for the typical sheet (S1). The crossing misses are recorded here and in the datasheet; rppd is the documented alternative.
     - ``make crossings``: ss, -40 C, bcs gives 13.71 kOhm; ff, -40 C, 3.6 V, bcs 13.75 kOhm; ss, 85 C, 3.0 V, wcs 27.36 kOhm and 39.47 MHz; ff, 85 C, 3.0 V, wcs 27.40 kOhm and 39.53 MHz; ff, 85 C, 3.6 V, wcs 27.41 kOhm and 39.50 MHz. These miss the window as predicted, and step settling stays at 29 ns or less there. The three that temperature reaches from a named corner are project rows of signoff/inctia.toml and stand in signoff/pending with their figures. Open, because no rsil value holds them.
   * - R5
     - An ota_gain bench driven by photocurrent reads gm times Rf, about 28 dB.
     - serious
     - A 10 Hz differential test voltage in series between each output and its Rf, with no photocurrent.
     - ``tests/run_tests.tcl`` runs the ota_gain deck with ideal amplifiers of known gain in place of the OTA: it reads 80.0 dB for a gain of 10^4 and 60.0 dB for 10^3. ota_gain meets its row at all three corners. Closed.
   * - R6
     - vcmfb driving the whole PMOS loads gives a common-mode crossover of 95 to 135 MHz and 25 to 45 % overshoot.
     - serious
     - vcmfb drives a quarter of each load (10 of 40 PMOS units).
     - cm_loop breaks the loop at vcmfb with an inductor and drives the load side through a capacitor, so the closed loop's operating point is kept: 23.2 MHz and 87.2 degrees at tt, 96.7 degrees at slow_cold, 83.4 degrees at fast_hot (``signoff run``, project row cm_phase_margin of 45 degrees or more), and 75.4 degrees or more at every crossing (``make crossings``). cm_step gives 7.7 %, 6.3 % and 9.0 %, and 11.6 % at most at the crossings. Closed.
   * - R7
     - The 0.1 % band of the step is near the default reltol error at a 1.5 V node, so settle_ns could time numerical error.
     - moderate
     - 10 uA step (200 uV band), reltol 1e-5 and vntol 1e-7, with its CPU time recorded.
     - ``make step-tolerance``: at tt, 21.226 ns at both reltol 1e-5 and 1e-4 (analysis time 16.5 s and 11.4 s); at fast_hot, 28.095 ns at both (11.5 s and 13.6 s). The two traces differ by at most 1e-11 V, since the 0.2 ns step limit governs. Closed.
   * - R8
     - Rail-to-rail drivers and level shifters of the range switches put 3.6 V on gates rated for 3.3 V.
     - moderate
     - Switch drivers and level shifters keep every gate at 3.3 V or less.
     - The level shifter holds its PMOS cascode gates at vpc, three |Vtp| below vdd, and its NMOS cascode gates at vddl, and the switch driver is a stacked pair of cascoded devices, so the switch gate swings from vss to vdd while no device sees the whole supply. gate_stress_range, project rows stress_vgs_range, stress_vgd_range and stress_vds_range at fast_hot: 100 uA of steady photocurrent with range stepped to the second range and back with 1 ns edges gives 2.91, 2.889 and 3.176 V, the largest in existing ota_amp devices. The most on a new device is 3.12 V of VDS on a shifter cascode at the change back to the first range, and the switch sees 2.60 V of VGS (``signoff run``, schematic of the new cells). Closed.
   * - S1
     - The output must sink the photocurrent, so the transimpedance is 2 (Rf - 1/gm); with Rf near 10 kOhm the typical sheet gives about 15 kOhm at -40 C.
     - serious
     - Rf raised from 9.85 to 10.43 kOhm, centred on 2 (Rf - 1/gm) at both temperature ends.
     - Confirmed first at 15.11 kOhm. The row transimpedance_typical_sheet (tt at -40 C and 85 C) now gives 16.02 and 23.93 kOhm in ``signoff run``. Fixed.
   * - S2
     - The range controller's data_valid has no clock rate, mask count or reset behaviour, so a fast clock or a reset can flag unsettled data as valid.
     - moderate
     - The rule is written into the controller's description (doc/range_controller.md): at most 100 MHz, a mask of 8 cycles, data_valid low in reset, and the full count after reset release and after every range change.
     - range_logic runs the controller's self-checking bench in Icarus at 100, 73 and 25 MHz with seeded random range requests (381 changes, 153 of them during a running mask) and its reset test: 0 failures and 0 unknown outputs. tia_function runs the flow's netlist on the kit's standard-cell transistors with the whole amplifier at every corner: data_valid rises 95.4 to 95.8 ns after reset release, falls 1.2 ns or more before the output leaves its level, and rises 43.5 ns or more after the output has settled to 0.1 % (``signoff run``). The planted fault short_settling_mask (a mask of 5 cycles) is caught by logic_bench. Closed.
   * - R9
     - A 100 uA overload pulse of 200 ns, then a 10 uA step 200 ns later, settles in 645 ns at tt and 1048 ns at ff, 3.0 V, 85 C, wcs, because the common-mode loop winds up while a sense follower is off and the fold sink of xpa cannot take the whole tail.
     - serious
     - The fold sink xsfa has 14 units against a 12-unit tail, and a PMOS clamp holds vcmfb within a threshold of vbpc (see the design notes).
     - tia_overload, project rows overload_settling and overload_cm: 21.2, 20.8 and 27.9 ns, and the common mode back within 50 mV after 0.19, 0.25 and 0.12 us at tt, slow_cold and fast_hot (``signoff run``); 29.3 ns and 0.24 us at worst over the crossings (``make crossings``). The first run confirmed 642.7 ns at tt. tia_step, cm_step and tia_startup still meet their rows. Closed.
   * - R10
     - Under 100 uA of steady photocurrent at fast_hot, boost_n drives the NMOS cascode gate to vdd (3.36 V from gate to source) and the cmfb follower xfn sees 3.34 V from gate to drain.
     - serious
     - A PMOS clamp at the output of boost_n (gate on vbpc, 16/0.5 um), and a cascode from vdd on the drain of every cmfb follower, the replica included.
     - gate_stress, project rows stress_vgs, stress_vgd and stress_vds at fast_hot: 2.91, 2.89 and 3.16 V (``signoff run``). At ff, 85 C, 3.6 V, wcs: 2.93, 2.91 and 3.17 V. The most at any crossing is 3.25 V of VDS on the boost_n clamp at ff, -40 C, 3.6 V (``make crossings``). The first run confirmed 3.37 V. Closed.
   * - R11
     - xcndiode of boost_p keeps 23.6 mV of VDS - VDSAT at fast_hot, and xcnout 51 mV at slow_cold.
     - moderate
     - The NMOS cascodes of boost_p went from 16/0.5 um to 4/1 um, which lowers the mirror drains.
     - op_report in ``make crossings``: every device of ota_amp keeps 84.5 mV or more (101 mV at tt, 84.5 mV at slow_cold, 109 mV at fast_hot, 84.5 mV at worst over the crossings). The first run confirmed 23.6 mV. Closed.
   * - R12
     - ss with typical passives at -40 C gives 16.000 kOhm, on the limit; the window left by rsil is about 0.4 % of Rf wide.
     - moderate
     - Rf centred between the temperature ends at both process extremes (four strips of 266.95 um). rsil's own spread leaves no more margin, and the datasheet states it.
     - ``make crossings``: 16.02 kOhm at ss, -40 C and 23.98 kOhm at ff, 85 C with typical passives, about 0.1 % inside the window at each end. The project row transimpedance_typical_sheet gives 16.04 and 23.95 kOhm at tt. Closed.

The figures of R13 to R20 come from ``signoff run --release signoff/inctia.toml`` after the re-bias of R20 (extracted ota_amp, the other blocks from their schematics), from ``make crossings`` run on the same circuit, and from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R13
     - tia_ac_range2 at tt on the typical sheet gave 3.97 kOhm at -40 C and 6.02 kOhm at 85 C against 4 to 6: the rsil branch and the switch's on-resistance both rise with temperature, a spread of 1.52 to 1.
     - serious
     - The branch's strips are rppd (2 x 14.31 um a strip), whose temperature coefficient is small, re-centred for the new core; the switch stays 40/0.6 um. The project row transimpedance_range2_typical_sheet runs tt at -40 and 85 C, and the second range's rows are in ``make crossings``.
     - transimpedance_range2_typical_sheet: 4.619 kOhm at -40 C and 5.211 kOhm at 85 C. ``make crossings``: 4.035 kOhm (ff, -40 C, bcs) to 5.953 kOhm (ss, 85 C, wcs) over the twelve corners and crossings, all inside 4 to 6, with 47.2 MHz or more. Closed.
   * - R14
     - gate_stress_range at slow_cold and 3.6 V gave 3.40 V of VDS on the shifter's NMOS cascode xcnb (3.38 V on xcna, 3.36 V on xcdown) at each range change; the stress rows ran at fast_hot only.
     - serious
     - The shifter's cascode gates sit on a bias chain from vdd alone, two PMOS drops below it. The stress rows now run at 3.6 V at every corner and at -40 and 85 C, in both ranges and through each change. The run then found boost_n's clamp at 3.318 V (tt, -40 C, 3.6 V), because it drained to vss; it now drains to the booster's input node. Keepers added to the shifter for the operating point (design notes) see 3.12 V at most.
     - stress rows in the release run: 3.103 V VGS, 3.088 V VGD and 3.248 V VDS at worst, at slow_cold, -40 C, 3.6 V, on cmfb's xcfa and ota_amp's cascodes; the shifter and switches at most 2.83 V VGS and 3.12 V VDS (the keepers' bias device, fast_hot, 85 C, 3.6 V). ``make crossings``: 3.234 V VDS at worst. Closed.
   * - R15
     - The out-of-reach rows gave sentences where signoff reads the paths of three records, so no row could stand at a release.
     - serious
     - Each real attempt at the rsil crossings is a short record in signoff/attempts (change, run, figures); the rows name the last three of the four.
     - release run: the two unmet crossings are reported as recorded out of reach with their records. bandwidth_slow_hot became met (40.05 MHz) and lost its record list. Closed.
   * - R16
     - ota_gain, cm_loop and booster_step rebuilt tia_amp by hand and had lost the second-range branch (cm_loop 21.84 MHz and 88.2 degrees with the branch, against 22.81 MHz and 87.6 committed).
     - moderate
     - tia_amp holds zero-volt probes; the three benches instantiate it and drive a probe. A0 from the loop broken at the outputs, the common-mode loop by Tian's method (scripts/loop.tcl, with tests/loop_tests.tcl), in both ranges.
     - before the re-bias at tt: 120.81 dB, the same booster overshoots, and 22.41 MHz and 88.15 degrees (11.45 MHz and 93.2 degrees in the second range). Release run: cm_phase_margin 75.95 degrees or more and cm_phase_margin_range2 79.02 degrees or more, the least at fast_hot. Closed.
   * - R17
     - Every MOS overrode the kit symbol's format with m=1 and typed junction areas, so a resized device kept its old areas.
     - moderate
     - Every MOS uses the kit symbol's own format, and the kit computes the areas.
     - Netlists lost the four area values on each MOS line and nothing else; tia_ac, tia_noise and tia_step at tt moved in no printed digit (design notes, Checks run once). Closed.
   * - R18
     - Second-range noise was published from the model only.
     - moderate
     - tia_noise_range2 at every corner, a project row of at most 24 nA rms.
     - noise_range2 in the release run: 12.09 to 16.60 nA rms, the most at fast_hot. Closed.
   * - R19
     - A new user's failure paths: a wrong PDK_ROOT or a missing tool printed only make's "Error 1", a missing openroad left timing unchecked on a second make, ``make results`` before a run gave a Tcl trace, an unknown CORNER emptied results, and ``make netlists`` did not build ota_amp's schematic netlist.
     - moderate
     - The Makefile checks the kit, each tool and CORNER first, prints a failing tool's log, stamps the flow only when every figure was measured, and builds ota_amp's schematic netlist with the netlists. The flow also clears a parent make's job server, which ``make -j4`` had passed to it.
     - tests/build_tests.tcl, 26 cases, in ``make unit``. ``make -j4 logic-netlist model`` builds the controller (run by hand once). Closed.
   * - R20
     - The OTA drew 1.057 mA (tail 0.762, boosters 0.295) for 6.87 nA rms at tt, where a folded cascode of the same bandwidth reached the same noise on about half the current; the pair ran at gm/Id near 8.7 and the loads near 6.
     - serious
     - Re-bias: the pair near gm/Id 17 (tail 338 uA), the loads near gm/Id 4.5, boost_n at 28.6 uA and boost_p at 22.3 uA, cmfb and bias halved, ota_amp redrawn (13,201 um2) and Rf re-centred to 10.5 kOhm. Goals at tt: supply 0.8 mA or less, OTA 0.45 mA or less, noise 7.2 nA or less.
     - release run at tt: 0.7216 mA supply (from 1.505), 0.4399 mA OTA (from 1.057), 6.849 nA rms (from 6.78 on the extracted core), 4.94 nA mA of noise times supply current (from 10.2); every goal met. Every row stays met at the three corners: bandwidth 57.6 MHz or more, overshoot 8.2 % or less, settling 31.3 ns or less, OTA gain 119.0 dB or more. The out-of-reach crossings moved by 0.2 % (27.36 to 27.40 kOhm, 13.75 to 13.72 kOhm). boost_n's loop crosses over at 129 to 141 MHz, below the plan's 150 MHz (design notes, Departures). Closed.

The figures of R21 to R30 come from ``signoff run signoff/inctia.toml`` after the repairs below (``make signoff``: the extracted ota_amp, every other block from its schematic, no shunt on any node), from ``make crossings`` on the same circuit, and from the runs named in each row. R24 to R26 and R28 are fixed with power-down and the rppd feedback leaf, and R30 with the whole macro; they stay open here and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 24 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R21
     - Above about 165 uA of balanced photocurrent, half the tail, the outputs cannot sink the current: 400 uA in the second range (ten times its full scale) drove inp to 7.55 V and inn to -0.95 V and gave -3.93 V of differential output for a positive current at tt.
     - serious
     - An anti-parallel pair of sg13_hv_pmos diodes (20/0.4 um, each well on its source) between inp and inn (xschem/input_clamp.sch), off in normal use. Cf trimmed from 0.33 to 0.32 pF to pay for its capacitance at the slow and hot crossing. NMOS diodes and dpantenna diodes held 1.06 to 1.32 V at 235 uA and reversed the sign (design notes).
     - Project rows in both ranges at every corner, signoff run: the step after the pulse settles in 30.9 / 28.5 / 31.4 ns (first range) and 17.6 / 18.8 / 18.1 ns (second) at tt / slow_cold / fast_hot; common mode back within 0.051 us and 0.027 us at most; the summing nodes keep 0.80 V and 0.90 V or more to the rails; the output keeps its sign by 1.44 V and 0.087 V or more. Stress at 3.6 V with 400 uA in the second range: 2.744 V VGS and 3.074 V VDS at most. Bandwidth 58.96 MHz and noise 6.901 nA rms at tt (57.59 and 6.849 before), 41.6 MHz at the slow and hot crossing. A scratch sweep at the three corners keeps the sign up to 600 uA in the second range and to 400 uA in the first, and the summing nodes inside the supply up to 2 mA in the second range. Planted fault missing_input_clamp caught by overload_sign_range2. ``make crossings``: the summing nodes stay 0.75 V or more inside the supply at every crossing, but 400 uA reverses the output at three of its cold crossings (-0.157 V at ff, bcs, 3.6 V, -40 C, -0.029 and -0.057 V at the other two), because the clamp's threshold is highest there and Rfb lowest; clamps of 40 and 80 um left -0.100 and -0.021 V. The fast and cold crossing is a row of the signoff run (-0.159 V), recorded as out of reach with three attempts. Closed at the named corners; open at those crossings and at -40 C at tt with typical passives (3.3 and 3.6 V) and ss with wcs passives (3.6 V), which neither run covers.
   * - R22
     - cmfb's xcfa held 3.218 V of VDS in DC (3.248 V in the stress run) at ss, -40 C, 3.6 V.
     - moderate
     - A copy of cmfb's follower cascode (da, NMOS with gate and drain on vdd) in series with xcfa's drain takes 1.13 to 1.32 V off it.
     - gate_stress and gate_stress_range at 3.6 V, both temperature ends, every corner: xcfa at 2.107 V of VDS at most, every cmfb device 0.47 V or more under 3.3 V (design notes). The worst VDS of the whole circuit is now 3.119 V (the level shifter's keeper bias device, fast_hot, 85 C). Closed.
   * - R23
     - Every configuration gave each node 1 TOhm to vss, which hides a floating gate, and a deck with a passive network beside the amplifier failed its operating point without it.
     - serious
     - rshunt is gone from every configuration. The bench fixture gives first guesses at the macro's pins (ibias 0.9 V, inputs and outputs 1.5 V), and ngspice's transient operating point takes steps of 1 ns where the direct one fails, which adds nothing to the circuit. The input clamp also gives a DC photocurrent a path from the all-off first guess.
     - op_spare (a spare feedback network across 0.1 V beside the amplifier): 1.502 / 1.502 / 1.503 V output common mode, project row at every corner. Every bench runs in the signoff run without a shunt. Still open: four runs reach their operating point only through the transient one (booster_step, op_spare and tia_function at slow_cold, tia_offset's sample 29 at tt), and which runs miss moves with small changes in the level shifter; where tia_step missed, the two solutions agreed within 8 uV on every node (design notes). Listed in signoff/pending.
   * - R24
     - Power-down by the simple rule would put 3.6 V across twelve devices for as long as the part sleeps.
     - serious
     - Comes with power-down: cascode lines held near mid-supply, each pull within its own half of the supply.
     - Open, with power-down.
   * - R25
     - In the same power-down state 37 nodes float.
     - serious
     - Comes with power-down: every booster output, fold and tail held, outputs and summing nodes at vcm.
     - Open, with power-down.
   * - R26
     - A pd shifter with the range shifter's bias chain misses 1 uA at fast_hot, and cutting the chain slows a range change after wake-up.
     - serious
     - Comes with power-down: one shared chain of 0.5 uA or less, a wake-up mask, the current read at the macro's own pin.
     - Open, with power-down.
   * - R27
     - tia_amp held probe sources, a current source and wire loads, which LVS rejects and extraction drops, so the whole-macro rows could not run on its layout.
     - serious
     - tia_amp holds devices only. ota_gain drives a 10 Hz current into each input and draws it out of the opposite output, and reads V(outp, outn) over V(inp, inn). cm_loop, booster_step and tia_supply run on benches/probed.spice, a copy of the same levels with the probes added, and tests/probed_tests.tcl fails when the two differ in any instance, connection or parameter. The summing-node wire loads moved to the bench fixture.
     - ota_gain with the probes still in, probe and port methods at tt / slow_cold / fast_hot: 122.692 / 124.466 / 119.014 dB and 122.632 / 124.398 / 118.971 dB (design notes). Signoff run: 122.7 / 124.5 / 119.0 dB. tia_supply, cm_loop and booster_step read the same figures before and after at tt and slow_cold. probed_tests: 18 cases pass, one planted copy with swapped inputs caught. Closed.
   * - R28
     - A feedback material chosen at build time cannot be signed, because CI builds once and runs every configuration.
     - moderate
     - Comes with the rppd feedback leaf: always built, selected by its own configuration.
     - Open, with the rppd leaf.
   * - R29
     - tia_startup reads 0 us everywhere because it times from the end of a 1 us ramp, and the overload step 200 ns after the pulse repeated tia_step.
     - moderate
     - tia_startup keeps its locked figure. tia_startup_fast (10 ns ramp) and tia_startup_late (ibias 5 us after vdd), each timed from the later of vdd crossing 3.0 V and ibias reaching 10 uA, are project rows of 2 us or less. The overload's step comes 60 ns after the pulse.
     - Signoff run: 0.151 / 0.154 / 0.146 us for the fast ramp and 0.135 / 0.072 / 0.151 us for the late bias at tt / slow_cold / fast_hot. The step 60 ns after the 100 uA pulse settles in 30.9 ns at tt against 31.0 ns for tia_step, and at 200 uA in the first range (scratch sweep) in 45.6 ns. Closed.
   * - R30
     - Supply rejection is unstated; 10 mV on vdd near 10 MHz moved the output common mode by 2.5 mV at tt.
     - moderate
     - Comes with the whole macro: a supply-rejection bench at every corner and the figures in the datasheet.
     - Open, with the whole macro.


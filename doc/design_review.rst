Design review
=============

The plan of inctia was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is kept with its failing case, its severity, the fix, and the test or run that covers it. A second review of the plan added S1 and S2. Figures come from the schematic; tt is tt, 3.3 V, 27 C, slow_cold is ss, 3.0 V, -40 C with wcs passives, and fast_hot is ff, 3.6 V, 85 C with bcs passives.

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
     - ``signoff run``: step overshoot 2.6 % at tt and 5.2 % at fast_hot, bandwidth 58.2 MHz at tt. The crossing ss, -40 C, bcs has not been run; open for the crossing runs.
   * - R3
     - A fixed vrefn or vrefp leaves the input pair or the loads near triode at the corners, costing 6 to 13 dB of gain.
     - moderate
     - vrefn from a replica input device plus 0.35 V across rppd; vrefp from a PMOS load replica diode (see the design notes).
     - op_report gives the least core VDS - VDSAT as 239 mV at tt, 287 mV at slow_cold, 191 mV at fast_hot and 229 mV at ss, 3.0 V, 85 C (``--corner slow_cold --at temp=85``); ota_gain there is 117.4 dB. Open until the report runs at every crossing.
   * - R4
     - rsil spreads 1.97 to 1 over the ranges against a 1.5 to 1 window, so some crossings miss the transimpedance window.
     - serious
     - rsil stays, as the specification names it; Rf is centred on 2 (Rf - 1/gm) for the typical sheet (S1). The crossing misses are recorded here and in the datasheet; rppd is the documented alternative.
     - ``signoff sim`` of tia_ac and tia_step: ff, -40 C, 3.6 V, bcs gives 13.73 kOhm, 89.5 MHz, 6.3 % overshoot, 20.4 ns; ss, 85 C, 3.0 V, wcs gives 27.34 kOhm, 39.5 MHz, 0.6 %, 29.1 ns. Both miss the window, and the second misses 40 MHz. The crossings ss, -40 C, bcs and ff, 85 C, 3.0 V, wcs need corners that the configuration does not have; open.
   * - R5
     - An ota_gain bench driven by photocurrent reads gm times Rf, about 28 dB.
     - serious
     - A 10 Hz differential test voltage in series between each output and its Rf, with no photocurrent.
     - ``tests/run_tests.tcl`` runs the ota_gain deck with ideal amplifiers of known gain in place of the OTA: it reads 80.0 dB for a gain of 10^4 and 60.0 dB for 10^3. ota_gain meets its row at all three corners. Closed.
   * - R6
     - vcmfb driving the whole PMOS loads gives a common-mode crossover of 95 to 135 MHz and 25 to 45 % overshoot.
     - serious
     - vcmfb drives a quarter of each load (10 of 40 PMOS units).
     - cm_step: 7.4 % at tt, 5.9 % at slow_cold, 8.8 % at fast_hot (``signoff run``). The common-mode loop-gain bench with a DC-preserving break was run only on the block bench of cmfb (32 MHz, 75 degrees); it is not in the repository yet, and the crossings are not run. Open.
   * - R7
     - The 0.1 % band of the step is near the default reltol error at a 1.5 V node, so settle_ns could time numerical error.
     - moderate
     - 10 uA step (200 uV band), reltol 1e-5 and vntol 1e-7, with its CPU time recorded.
     - ``make step-tolerance``: at tt, 21.226 ns at both reltol 1e-5 and 1e-4 (analysis time 16.5 s and 11.4 s); at fast_hot, 28.095 ns at both (11.5 s and 13.6 s). The two traces differ by at most 1e-11 V, since the 0.2 ns step limit governs. Closed.
   * - R8
     - Rail-to-rail drivers and level shifters of the range switches put 3.6 V on gates rated for 3.3 V.
     - moderate
     - Switch drivers and level shifters keep every gate at 3.3 V or less.
     - The switches and level shifters are not built. op_report at fast_hot (3.6 V) gives a largest steady-state VGS of 1.40 V over every device of the present circuit. Open.
   * - S1
     - The output must sink the photocurrent, so the transimpedance is 2 (Rf - 1/gm); with Rf near 10 kOhm the typical sheet gives about 15 kOhm at -40 C.
     - serious
     - Rf raised from 9.85 to 10.43 kOhm, centred on 2 (Rf - 1/gm) at both temperature ends.
     - Confirmed first at 15.11 kOhm. The row transimpedance_typical_sheet (tt at -40 C and 85 C) now gives 16.02 and 23.93 kOhm in ``signoff run``. Fixed.
   * - S2
     - The range controller's data_valid has no clock rate, mask count or reset behaviour, so a fast clock or a reset can flag unsettled data as valid.
     - moderate
     - The rule is written into the controller's description (doc/range_controller.md): at most 100 MHz, a mask of 8 cycles, data_valid low in reset, and the full count after reset release and after every range change.
     - The controller is not built; its rows and this case stand in signoff/pending. Not built yet.

Korq design review
==================

The plan was reviewed twice by reading, before any circuit was drawn. Each
finding below held for the plan as it stood. The table gives the failing case,
its severity, the fix taken into the design and the bench or test that shows
it. Status is kept in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - A follower-plus-PMOS-follower level shift puts the sinks' gates near
       1.1 to 1.3 V at tt, so the output common mode settles at 0.3 to
       0.65 V. The follower tail is in triode at ss, 1.7 V, -40 C.
     - high
     - Referenced translation. A replica follower at vcm gives x_ref and a
       PMOS pair compares x with x_ref into a diode that sets the sinks'
       common-mode share.
     - ota_ac (vocm_v, x_v) at every corner and mismatch sample; ota_cm
   * - R2
     - A 20/0.15 um transmission gate is 9 to 23 kohm near 0.95 V at ss,
       1.7 V, -40 C, so a 2 pF branch settles with tau ~30 ns.
     - high
     - Bottom-plate gates sized for Ron*C <= 3 ns over 0.5 to 1.4 V at every
       corner, their junctions counted in the OTA loads.
     - tg_ron at every corner; ota_settle with real switches
   * - R3
     - With the summing nodes at 0.55 V the PMOS pair's tail has 0 to
       0.15 V at ss, 1.7 V, -40 C.
     - high
     - vcmi ~0.25 V, the pair in its own n-well tied to its source,
       NMOS-only top-plate switches.
     - ota_ac (tail_vsd_v) at every corner
   * - R4
     - Reset switches across CI force the outputs to vcmi and fight the
       common-mode loop; at release the input pair starves.
     - medium
     - rst shorts each OTA's outputs together and its summing nodes
       together at vcmi. Nothing is switched across CI.
     - filter_trim (reset_sum_err_mv, release_cm_err_mv)
   * - R5
     - A step for 0.4 V peak at V1 drives V2 to ~0.8 V differential, into
       the cascode floor.
     - medium
     - INT2 scaled down (Cb/CI2 ~0.27, Ca/CI1 ~0.56), each output budgeted
       at vcm +- 0.3 V.
     - filter_trim (swing1_v, swing2_v)
   * - R6
     - Loop margins were judged in the integrating phase only; the hold
       phase moves the crossover up to the folding pole.
     - medium
     - dm_pm_deg and cm_pm_deg are printed for each load case, the worst
       being judged.
     - ota_ac, ota_cm (four load cases)
   * - R7
     - Settling was budgeted at typical; at ss, 125 C the b*GBW product
       falls to ~22 MHz and 0.1% takes ~52 ns.
     - high
     - b*GBW >= 30 MHz at ss_hot, with the window taken there.
     - ota_settle at every corner; clkgen (gap_ns, window_ns)
   * - R8
     - The ring-down fit could report a growing or offset ring as a healthy
       Q, and a 12 MHz trim could wrap a 3-bit code.
     - high
     - Signed damping with abs(z) >= 1 an error, a DC term, target fclk/16
       with T = 1/fclk, an out-of-range pick fails.
     - tests/test_fit.py, tests/test_trim.py
   * - R9
     - About 50 whole-resonator transients might not fit the CI time.
     - medium
     - One ring-down timed and recorded, only needed nodes saved, the trim
       search limited to the mid-code run and one pick.
     - filter_trim (ringdown_cpu_s); .ci/run prints its total time
   * - S1
     - Joined source followers act as a maximum detector: at ss_cold with
       0.25 V a side the output common mode sags ~0.2 V, under 0.75 V, while
       the zero-signal vocm_v still passes.
     - high
     - The outputs are averaged by equal MIM capacitors with
       high-resistance MOS paths for DC ahead of one follower; vocm_v is
       printed at zero signal and at full swing.
     - ota_ac (vocm_v, both values judged)
   * - S2
     - OTA2 holding in phi2 drives only junctions and CI2 in series with the
       summing node, so its crossovers sit 2 to 3 times higher than the
       load cases that were benched.
     - medium
     - OTA2 in phi2 is a fourth load case in ota_ac and ota_cm.
     - ota_ac (dm_pm_deg), ota_cm (cm_pm_deg)

# Korq review table

The findings of the design review of the plan (R1 to R9) and of its second
review (S1, S2), each with the bench or test that covers it and its status in
this landing. The findings themselves, as they held for the plan, are in
doc/design_review.rst. Unless said otherwise, figures come from the whole
`signoff run` of .ci/run on a clean clone of commit e8bd799 (2026-12-24,
the README's table of results); figures that no row prints (glitch1_v,
glitch2_v, ringdown_cpu_s) come from `signoff sim signoff/korq.toml
filter_trim --corner tt` of 2026-12-23, and the clkgen figures from its
tt run after the bench got the full switch load (2026-12-24).
Rows of the specification are judged at every corner and mismatch sample by
the whole `signoff run` of CI; its table is the README's table of results.

| Case | Covered by | Status |
|---|---|---|
| R1 CM translation: x and the output common mode | ota_ac prints vocm_v and x_v for every load case and at 0.5 V differential swing; ota_cm | vocm_v 0.914 V at tt (zero signal and full swing), 0.862 V at ss_cold, 0.965 V at ff_hot; mismatch at tt 0.885 to 0.935 V. x_v 0.275 V at tt but 0.167 V at ss_cold, under the plan's 0.2 V budget (stretch row r1_x; vocm_v is met there) |
| R2 mid-rail transmission gates | tg_ron: worst Ron over 0.5 to 1.4 V for the four branch sizes, and Ron*C | Ron*C 0.096 ns at tt, 1.80 ns at ss_cold (plan: 3 ns). Junctions are in the OTA benches' loads (real korq_tg instances) |
| R3 input-pair tail headroom | ota_ac prints tail_vsd_v | 0.506 V at tt, 0.375 V at ss_cold |
| R4 reset without switches across CI | filter_trim prints reset_sum_err_mv (summing nodes against vcmi before release) and release_cm_err_mv (output CM one clock after release) | tt: 0.17 mV and 12.5 mV; over six mismatch samples the release error reaches 34 mV (filter_trim at tt with its samples, 2026-12-23; no row takes samples of it) |
| R5 swings of V1 and V2 | filter_trim prints swing1_v and swing2_v (settled, 1 ns before every phase end) and glitch1_v, glitch2_v (whole waveform) | tt at 0.4 V peak: settled 0.21 and 0.29 V (budget 0.35 V); the whole waveform reaches 0.31 and 0.50 V in a 5 ns common-mode glitch after phi1d falls (open, see the design notes) |
| R6 margins in both phases | ota_ac dm_pm_deg and ota_cm cm_pm_deg, one value for each load case (OTA1 integrating and holding, OTA2 integrating and holding); the worst is judged | dm_pm at least 84.2 deg at every corner; cm_pm at least 63.8 deg (tt), 64.0 deg (ff_hot), 62.4 deg over 16 mismatch samples, the worst case being OTA2 holding |
| R7 settling at ss_hot; clock gaps | ota_settle (t_settle_ns, both step signs, OTA1 and OTA2 integrating); clkgen (gap_ns, window) | t_settle 30.0 ns at tt, 39.2 ns at ss_hot; gap 2.29 ns at tt and 3.01 ns at ss_hot, integrating window 59.5 ns at ss_hot (clkgen with the full switch load) |
| R8 fit and trim pick | tests/test_fit.py, tests/test_trim.py: known f0 and Q, factor-of-2 and sign errors, offset, growing sine, garbled and missing input, out-of-range pick | pass (pytest) |
| R9 CI time | filter_trim prints ringdown_cpu_s; .ci/run prints its total time | one 12 us ring-down at tt: 114 s CPU (1.9 core-minutes, aim 2) |
| S1 joined followers are a maximum detector | ota_ac vocm_v at zero signal and at 0.5 V differential swing | fixed: linear MIM average with pseudo-resistors ahead of one follower; 0.914 V at zero signal and at full swing (tt). Its GOhm DC path causes the power-up tail of the design notes (startup pending) |
| S2 OTA2 holding is the lightest load | fourth load case in ota_ac and ota_cm | dm_pm 85.0 deg at tt; cm_pm 63.8 deg at tt, the worst of the load cases |

# Korq review table

The findings of the design review of the plan (R1 to R9) and of its second
review (S1, S2), each with the bench or test that covers it and its status in
this landing. The findings themselves, as they held for the plan, are in
doc/design_review.rst. Figures name their run; "tt" runs are
`signoff sim signoff/korq.toml BENCH --corner tt --samples 0` of 2026-12-23.
Rows of the specification are judged at every corner only by a whole
`signoff run`; where that has not been read yet, the status says so.

| Case | Covered by | Status |
|---|---|---|
| R1 CM translation: x and the output common mode | ota_ac prints vocm_v and x_v for every load case and at 0.5 V differential swing; ota_cm | tt: vocm_v 0.910 V (zero signal and full swing), x_v 0.272 V. Other corners: whole run |
| R2 mid-rail transmission gates | tg_ron: worst Ron over 0.5 to 1.4 V for the four branch sizes, and Ron*C | tt: Ron*C 0.096 ns; ss_cold 1.80 ns (limit of the plan 3 ns). Junctions are in the OTA benches' loads (real korq_tg instances) |
| R3 input-pair tail headroom | ota_ac prints tail_vsd_v | tt: 0.506 V. Other corners: whole run |
| R4 reset without switches across CI | filter_trim prints reset_sum_err_mv (summing nodes against vcmi before release) and release_cm_err_mv (output CM one clock after release) | tt: 0.20 mV and 10.0 mV |
| R5 swings of V1 and V2 | filter_trim prints swing1_v and swing2_v (settled, 1 ns before every phase end) and glitch1_v, glitch2_v (whole waveform) | tt at 0.4 V peak: settled 0.21 and 0.29 V (budget 0.35 V); the whole waveform reaches 0.30 and 0.50 V in a 5 ns common-mode glitch after phi1d falls (open, see the design notes) |
| R6 margins in both phases | ota_ac dm_pm_deg and ota_cm cm_pm_deg, one value for each load case (OTA1 integrating and holding, OTA2 integrating and holding); the worst is judged | tt: dm_pm 83.5 deg worst (OTA2 holding) |
| R7 settling at ss_hot; clock gaps | ota_settle (t_settle_ns, both step signs, OTA1 and OTA2 integrating); clkgen (gap_ns, window) | clkgen tt: gap 2.26 ns, integrating window 60.2 ns. ota_settle: see the table of results |
| R8 fit and trim pick | tests/test_fit.py, tests/test_trim.py: known f0 and Q, factor-of-2 and sign errors, offset, growing sine, garbled and missing input, out-of-range pick | pass (pytest) |
| R9 CI time | filter_trim prints ringdown_cpu_s; .ci/run prints its total time | one 12 us ring-down at tt: 104.5 s CPU (1.7 core-minutes, aim 2) |
| S1 joined followers are a maximum detector | ota_ac vocm_v at zero signal and at 0.5 V differential swing | fixed: linear MIM average with pseudo-resistors ahead of one follower; tt 0.910 V at both. Its slow DC path caused the power-up tail in the design notes |
| S2 OTA2 holding is the lightest load | fourth load case in ota_ac and ota_cm | tt: dm_pm 83.5 deg, cm_pm printed for the case |

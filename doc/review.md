# Korq review table

The status of each finding of the design reviews (R1 to R9 on the plan, S1
and S2 on the first circuit, R10 to R18 on the first landing, R19 onward on
the third) in this landing, with the bench or test that covers it. The
findings themselves are in doc/design_review.rst. Unless said otherwise,
figures come from the .ci/run of commit d1d775c on a clean clone with
../shared beside it (2026-12-25, both configurations whole, the OTA's rows
on its extracted netlist), whose table is the README's and the datasheet's
table of results. R20 to R32 that are not listed here are open and belong
to later landings. "tt run" means
`signoff sim signoff/korq.toml BENCH --corner tt --samples 0` on 2026-12-24.

| Case | Covered by | Status |
|---|---|---|
| R1 CM translation: x and the output common mode | ota_ac prints vocm_v (clocked transient, zero and full swing), x_v for every load case | vocm_v 0.868 to 0.930 V over tt, ss_cold and ss_hot, 0.898 to 0.964 V over 16 samples; x_v 0.229 V at ss_cold (stretch row r1_x met, was 0.167 V) |
| R2 mid-rail transmission gates | tg_ron | Ron*C 1.81 ns worst at ss_cold (plan: 3 ns) |
| R3 input-pair tail headroom | ota_ac tail_vsd_v | 0.375 V at ss_cold |
| R4 reset without switches across CI | filter_trim reset_sum_err_mv, release_cm_err_mv | summing nodes within 0.87 mV of vcmi; the output common mode one clock after release is 12.7 to 17.6 mV from vcm at tt, ss_hot and ff_hot but 72 mV at ss_cold (stretch row missed; see R11) |
| R5 swings of V1 and V2 | filter_trim swing1_v, swing2_v | 0.241 and 0.319 V at worst (ss_cold), inside 0.35 V |
| R6 margins in both phases | ota_ac dm_pm_deg, ota_cm cm_pm_deg, every load case | dm_pm at least 88.4 deg; cm_pm, the return ratio at two cuts (R37), at least 64.52 deg (ff_hot), 64.38 deg over 16 samples (.ci/run of c5320ca) |
| R7 settling at ss_hot; clock gaps | ota_settle; clkgen | t_settle 43.1 ns at ss_hot, 34.9 ns over samples; gap 3.05 ns and window 59.4 ns at ss_hot |
| R8 fit and trim pick | tests/test_fit.py, tests/test_trim.py | pass (pytest) |
| R9 CI time | .ci/run prints its total time | open: the .ci/run of commit 4dab6c5 took the time given in the README, over the 30-minute aim; the co-simulated korq_ctrl makes one ring-down about 140 s of CPU at tt, and model_q adds a ring-down and block runs at every corner and sample (design notes, CI time) |
| S1 joined followers are a maximum detector | ota_ac vocm_v at zero and full swing | 0.928 and 0.930 V at tt |
| S2 OTA2 holding is the lightest load | fourth load case in ota_ac and ota_cm, with each branch that korq_top ties to OTA2 in phi2 | still the worst case: cm_pm 64.52 deg at ff_hot, cut at the follower's output (.ci/run of c5320ca) |
| R10 no DC state of the average | startup at every corner; ota_ac vocm_v with the refresh clocked | fixed by the clocked refresh; power-up 2.8 to 4.8 us (ff_hot worst, limit 5 us) |
| R11 reset state against the refresh's steady state | filter_trim cm1_op_v, cm2_op_v, cm1_release_v, cm2_release_v | open: rst ties the shorted outputs to vcmr, which holds them near vcm at tt (release error 15.6 mV), but at ss_cold the tie's gate conducts poorly and the release error is 72 mV (100 mV before korq_ctrl drove rst), decaying at the refresh's 9% a clock. The ring-down's f0 and Q rows are met at every corner |
| R12 small-signal aid | ota_ac and ota_cm use the DC-law aid only; ota_ac prints cm_sense_err_mv from the clocked transient; the planted refresh-reference slip | aid clamped to the rails (design notes); cm_sense_err -2 to -26 mV, under the stretch row's 10 mV in half the samples: part of it is the reset state's remainder; the planted slip moves vocm_v to 1.16 V at ff_hot (tt run of ota_ac on a patched copy); a second planted slip (the vbnc diode 0.15 um long) drops the OTA gain that the model takes, and the gain row of ota_ac catches it (faults check, 3 of 3 caught) |
| R13 refresh opening on a settled common mode | ota_cm, both signs at every eighth of a clock, worst judged; clkgen refresh_skew_ns, refresh_lead_ns | refresh clocks open 0.87 to 1.17 ns before the bottom plates, complements within 0.08 ns. Closed with R19: cm_settle 25.5 to 35.8 ns over the corners (ss_hot worst), 24.7 to 30.4 ns over 16 samples |
| R14 extracted names | signoff/korq_ota.toml lvs and pex; benches probe avg, x, xr, tail | DRC clean (KLayout and Magic), LVS match, avg, x, xr and tail keep their names; the extracted OTA meets row 1 at every corner (63.8 dB at ss_hot) |
| R15 vcmh | bias delta_v; stretch row r15_delta | 0.062 (ss_cold) to 0.140 V (ff_hot) |
| R16 bottom-plate kicks | filter_trim kick_mv, cm_sample_err_mv; stretch row r16_cm_sample | measured, not reduced, and not yet split into junction and edge shares: peak kick 115 to 180 mV; the common-mode error at the sampling instants is 4.3 to 46 mV, the worst at ss_cold (69 mV before korq_ctrl drove rst), where the reset remainder of R11 adds to it |
| R17 trim margin | filter_trim f0_untrimmed_hz, f0_err_pct, q_err_pct | the fixed integrating arrays lost one unit: untrimmed f0 496.9 kHz at tt (was 490.7); after trim f0 within -0.13 to +0.60% and Q within -1.46 to +1.12% over the corners and samples (limits 1% and 3%) |
| R18 ratios of unequal units | make crossings (doc/crossings_table.md, commit 333050c, the OTA as a schematic) | units unchanged; the untrimmed Q reads 4.82 (fast devices, high passives) to 5.36 (slow devices, low passives), inside 4.4 to 5.6, and f0 and Q after trim are met at all four crossings (within -0.06 to +0.59% and -1.23 to +1.25%). The same crossings miss cm_settle at slow devices with low passives (46.4 ns), and their ota_ac run at fast devices, 1.7 V, 125 C stopped on a first time step, since mended by nodesets (a rerun of that deck alone read vocm_v 0.875 V). The model takes every capacitor as the same run draws it (ngspice's `show c`, perimeter included) and the trim pick uses the model's steps: model_q's Q within -0.03 to +0.27% of the ring-down over the corners and +0.02 to +0.15% over six samples |
| R19 residue at a share opening | ota_cm at every corner and sample on the re-extracted OTA; tg_ron rc_share_ns, rc_charge_ns | met: every position and sign within 1% in 35.8 ns at worst (ss_hot; 28.8 ns at tt), 30.4 ns over 16 samples, against 250 ns before; the aim of 32 ns is missed at ss_hot (design notes). ap/an to fixed nets 3.2 and 3.1 fF (27.4 fF before). Refresh paths 14.2 ns at ss_cold against the plan's 15 ns with each PMOS well at vcmh and each gate over its own node's range (12.6 ns on the bench that put the well on the swept node; runs of tg_ron at the four corners, design notes) |
| R20 both signs at every position | ota_cm; tests/test_disturbance.py, tests/test_deckrun.py | both signs at eight positions, each judged against the same copy run undisturbed; the bench fails where a drift ahead of a window could enter it (largest 0.06 mV a clock) |
| R21 comparison pair and refresh nets unmatched | the layout; ota_ac vocm over 16 samples | common centroid with dummies; vocm over 16 samples 0.890 to 0.938 V, sigma 10.9 mV, against 0.906 to 0.960 V, sigma 14.7 mV on the OTA drawn before (tt runs with 16 samples before and after the redraw) |
| R29 the main job from a fresh clone | fresh clones with an empty HOME | `make ringdown` draws and extracts the OTA and ends in 269 s (a fresh clone of the previous commit with this landing's Makefile); layout, ctrl and ctrl-flow pass; plots and records stop with what to run first |
| R32 OTA decks at fast devices, 1.9 V, -40 C | ota_settle at the four corners; make crossings | not reproduced here; ota_settle starts as the filter resets and meets row 2 at every corner and sample; the crossing is in crossings/korq_crossings.toml (not yet run on the redrawn OTA) |
| R33 row 3 with the outputs carrying signal | ota_cm at rest and held 0.3 V a side in both polarities, both signs at every eighth of a clock; make cm-mismatch | the OTA as landed read 41.3 ns at ss_hot with the swing (37.5 ns at rest); with the common-mode share at 140 uA, a diode of its size and a 60 um pair, 31.75 ns at ss_hot with the swing, 27.1 ns at rest, 21.2 to 24.1 ns at the other corners, cm_pm 67.7 to 69.1 deg (was 66.4 to 67.9), gain 63.65 dB at ss_hot (runs of the design notes); ss_hot with 16 samples (doc/ota_cm_mismatch_ss_hot.md, make cm-mismatch at e80c420, clocks played back, new draws): all 17 runs whole, 30.32 to 32.62 ns over the samples and 31.68 ns at the corner (aim 32 ns, floor 36 ns), cm_pm 65.85 to 68.79 deg; two samples over the 32 ns aim (32.02, 32.62); on the OTA redrawn for R37: 32.04 ns at ss_hot, 19.86 to 25.12 ns over the tt samples (.ci/run of c5320ca), 31.09 to 32.85 ns over the ss_hot samples with cm_pm 66.02 to 67.12 deg (make cm-mismatch at c5320ca) |
| R34 loads switched as in the filter | make cm-clocked (doc/ota_cm_clocked.md); the holding case's ringing (design notes) | recorded outside CI, not met: disturbances at a sampling instant or in the holding phase leave errors at later phase starts, from charge on the floating summing nodes and the sampling capacitors; a disturbance of the OTA holding rings back 18 to 22% (make cm-clocked at c5320ca; 32 to 35% on the OTA as landed, whose common-mode margin with OTA2 holding was 52 deg, not the 68 deg then read, R37), the rest traced to the summing nodes following the output into the input pair's tail (1.3% with them held by 20 pF); the late errors that remain are phase-start steps and, at ss_cold, the two copies' edge timing (design notes, Seventh landing); open in signoff/pending |
| R35 crossings on the redrawn OTA | make crossings (doc/crossings_table.md) | met: make crossings at c5320ca (the OTA redrawn for R37) ran whole and ended SIGNOFF PASS; row 3 reads 19.12 to 28.79 ns over the five crossings (16.58 to 27.05 ns at 625a603), cm_pm 64.11 deg at worst (slow devices with low passives), gain 62.40 dB (fast devices, 1.7 V, 125 C; 63.03 dB before), differential settling 38.69 ns, vocm 0.868 to 0.973 V, after trim f0 -0.08 to +0.58% and Q -1.31 to +1.14% |
| R36 the bench's judgement | ota_cm; tests/test_disturbance.py | every disturbance at least 100 mV or the bench stops (111.9 mV smallest, ss_hot); alternating signs; each window against the copy's own clock ahead with its drift extrapolated, which gave every settling time within 0.2 ns of an undisturbed run at tt |
| R22 the reset opens the common-mode loop | filter_trim (release_cm_err_mv, cm_sample_err_mv) at every corner and sample; ctrl_bench; startup | rcm forces the refresh for the first 2 of rst's 14 clocks, so the loop is closed for 12 clocks before release; at ss_cold release_cm_err_mv 72 mV before, 22.2 mV after (tt 18.7, ss_hot 13.1, ff_hot 18.5), cm_sample_err_mv 4.1 mV at ss_cold (1.3 to 1.7 elsewhere), 12 MHz 1.2 to 4.7 mV (runs of the design notes); the rest of the release figure is the final common mode's offset from vcm (14.9 mV at ss_cold); over the mismatch samples see the .ci/run (README) |
| R26 the ring-down below its planned amplitude | filter_trim (ringdown_step_v, ringdown_peak_v, r26_peak); model_q (peak_ringdown_v, r26_peak_model) | the ss_cold shortfall (0.310 V) was the reset's state, 35 to 55 mV of V1 at release; with R22's reset, a 0.92 V step at the mid codes and each trimmed step sized, ss_cold rings to 0.405 V (12 MHz: 0.405 and 0.402 V), tt 0.406 and 0.398 V (runs of filter_trim after the merge); every peak over the corners and samples in the .ci/run (README) |
| R28 CI within 30 minutes and 150 core-minutes | .ci/run (its last line prints the wall time and core-minutes); design notes, Fifth landing: CI time | not met: the default reltol and larger largest steps in ota_ac_tran, ota_settle and startup, KLU and a 1 ns step in the ring-down and a 48-sample mid-code ring-down, each shown at the four corners within the bounds of the design notes, cut ota_ac, ota_settle, model_q and filter_trim by 58 to 76%; the .ci/run of 488e86b took 3366 s and 428.7 core-minutes on this machine's 8 cores, ota_cm 43% of it; ota_cm and ota_ac_tran then played korq_clkgen's phases back from a short capture (ota_cm -52%, ota_ac -32%), and the .ci/run of fb270fa took 2404 s and 302.5 core-minutes, the whole-resonator ring-downs about 130 of them (signoff/pending, ci_time) |
| R31 bottom-plate sampling shown by a figure | clkgen (r31_lag1, r31_lag2); make linearity (doc/ringdown_linearity.md) | phiXd lags phiX by 0.91 to 1.34 ns over the corners (plan about 1 ns); from about 0.1 to 0.4 V peak f0 moves by 0.048% and Q by 0.32% at most (make linearity at 2392af4, before R22's reset; at ss_cold the small ring-down then peaked at 0.054 V for R26's reason) |
| R23 capacitor mismatch in the model | tests/test_mismatch.py; make cap-mismatch (doc/model_mismatch.md) | untrimmed sigma 0.0124% in f0 and 0.0287% in Q at (8, 4); 10,000 of 10,000 parts inside rows 4 and 5 after trim, none out of range; 200 ngspice mismatch samples at tt: f0 and Q sigma 1.013 and 1.010 times the model's, units 0.987 to 1.005 (make cap-mismatch at 0ba520b) |
| R25 the fit takes a clipped ring | tests/test_fit.py | clips of 5% and 10% of 0.4 V refused at 48 and 96 samples; 1% white noise taken in 20 of 20 seeds at both lengths; a clip under 1% noise mostly taken (four listed misses); the tt ring-downs leave 1/70 to 1/100 of the rms allowance (filter_trim at tt, f58742b) |
| R30 korq_ctrl inputs synchronised and benched at every offset | ctrl_bench, ctrl_reset, ctrl_flow; tests/test_ctrl_benches.py, tests/test_ctrl_cosim.py | cal_start, sen and sdi through two-flop synchronisers, the logic two clocks behind; ctrl_bench 0 failures in 43,324 checks with inputs changed on the edge, within 1 ns of it and anywhere; ctrl_flow setup 4.72/4.81 ns, hold 0.362/0.147 ns, no DRC or antenna violation, 110 cells (make ctrl-flow at 8dc8d08) |
| R27 row 7 can tell | model_q (q_ideal_err_pct); make model-terms (doc/model_terms.md) | gain term shown on the vbnc fault (ideal +4.37%, model +0.11%, tt); at 35 uA the OTA's gain compresses with swing (model +1.08 to +11.75%); at 3 uA the settling term overstates (model +5.7 to +18.2%, ideal within 3%): open (make model-terms at eb99a0f) |
| R24 the trim pick from what ships | filter_trim at every corner and sample; tests/test_trim.py, tests/test_typical_model.py | the pick reads model/korq/typical.json and the measured ring-downs alone; rows 4 and 5 met at the four corners, 12 MHz and six samples with two ring-downs each, f0 -0.58 to +0.60%, Q -1.37 to +1.49% (signoff sim filter_trim at 0a068c1 and f5a71ea); the same codes as the in-run pick in all 16 runs |
| R37 the common-mode margin as a return ratio | ota_cm (cm_pm_deg, cut at g and at x, every load case); tests/test_loop.py, tests/test_ota_cm_loop.py | the bench's former x/(xr - x) read 68.1 deg for OTA2 holding at tt where the return ratio reads 52.2 (cut at g) and 49.7 deg (at x); with the followers at 60 uA, MD, MDX, MGP and MGN at L 0.4 and the share at 160 uA, 64.52 deg at worst over the corners and 64.38 over 16 samples, row 3 32.04 ns at ss_hot (31.68 before), gain 63.02 dB (63.66) (.ci/run of c5320ca; design notes, Seventh landing) |

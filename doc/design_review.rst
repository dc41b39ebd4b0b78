Korq design review
==================

The plan was reviewed twice by reading, before any circuit was drawn, and
once more after the first landing (R10 to R18, from its sign-off run, its
waveforms and a reading of the revised common-mode plan), and after the
third landing (R19 onward, from a whole run on a clean clone, the extracted
OTA and its waveforms, and a fresh clone tried as a new user would). Each finding below
held for the design as it stood then. The table gives the failing case,
its severity, the fix taken into the design and the bench or test that shows
it. Status is kept in ``doc/review.md``.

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
   * - R10
     - The common-mode average hung on GOhm pseudo-resistors: 8 us after
       power-up the output common mode was still 25 to 29 mV from final
       at every corner, and operating points reached the intended state
       by the solver's path.
     - high
     - Clocked refresh of the averaging capacitors (Castello and Gray):
       Cs a side, charged between vcmr and vcmh while the OTA integrates,
       shared with Cc while it holds. No pseudo-resistor is left.
     - startup at every corner; ota_ac vocm_v from a clocked transient
   * - R11
     - With only capacitors on avg, a run that starts from an operating
       point begins with the outputs far from vcm, and the refresh
       removes only a fraction of the error each clock before rst is
       released.
     - medium
     - Both refresh phases on during rst, avg held at vcmh; the shorted
       outputs tied to vcmr by a 40 um gate.
     - filter_trim (cm1_op_v, cm2_op_v, cm1_release_v, cm2_release_v,
       release_cm_err_mv)
   * - R12
     - A fixed DC level at avg in the small-signal benches opens the DC
       loop and hides a broken refresh.
     - medium
     - The only aid is DC-only and obeys the refresh's DC law, avg = vocm
       + vcmh - vcm, through a choke; vocm_v is read with the refresh
       clocked, at zero signal and full swing. The planted slip sits in
       the refresh reference.
     - ota_ac (vocm_v, cm_sense_err_mv); the planted fault
   * - R13
     - Sharing switches that open on a delayed edge catch a bottom-plate
       kick; a disturbance near an opening leaves a residue that decays
       at the refresh rate.
     - high
     - Refresh clocks from the undelayed phases (OTA1 shares on phi1,
       OTA2 on phi2), complementary edges matched by a transmission-gate
       delay; Cc 524 fF, a quiet vcmr for the charge phase, 1 um avg-side
       switches.
     - ota_cm with the disturbance swept across one clock, worst case
       judged; clkgen (refresh_skew_ns, refresh_lead_ns)
   * - R14
     - Extraction keeps only labelled net names, so the benches' probes
       of avg, x, x_ref and tail would land on nothing.
     - medium
     - avg, x, xr and tail labelled in the top cell of the layout;
       matched Cc, Cs, MF/MR and MFS/MRS.
     - signoff/korq_ota.toml (lvs, pex); ota_ac on the extracted netlist
   * - R15
     - vcmh as a 0.1 V shift of vcm needs a resistive element at mid-
       rail, where no device in the kit conducts well at ss_cold.
     - medium
     - vcmh from its own two-diode divider with a 3:1 width ratio,
       decoupled.
     - bias (delta_v), stretch row r15_delta
   * - R16
     - Bottom-plate kicks dip V2's common mode about 200 mV at every phi1
       start.
     - medium
     - Measured, not yet reduced: the ring-down prints the peak kick and
       the common-mode error at the sampling instants.
     - filter_trim (kick_mv, cm_sample_err_mv), stretch row r16_cm_sample
   * - R17
     - The untrimmed f0 sat 1.9% low at tt, off the mid code, while a
       trim step is 1.25%.
     - low
     - The fixed integrating arrays lose one unit (75 + 4 at the mid
       code).
     - filter_trim (f0_untrimmed_hz, f0_err_pct)
   * - R18
     - Ratioed capacitors of unequal units move with the MIM corner
       through its perimeter term.
     - medium
     - Units unchanged; the crossings with low and high passives are run
       to show the function rows and the trim range.
     - make crossings (doc/crossings_table.md)
   * - R19
     - A 100 mV common-mode disturbance at a share opening leaves about 2 mV
       on avg of the drawn OTA (charge partition, with 27 fF of ap/an
       wiring to fixed nets); cm_settle reads the whole window at tt.
     - high
     - ap/an and sp/sn as short stubs under their Cs, the refresh switches
       beside them, a balance MIM from avg to vss (Cgr/Cor near Cgd/Cod),
       Cs 90 fF; refresh PMOS in a vcmh well so that the switches follow a
       fast disturbance at ss_cold; share switches sized by 2 Ron Cs.
     - ota_cm at every corner and sample on the re-extracted OTA; tg_ron
       (rc_share_ns, rc_charge_ns, stretch rows r19)
   * - R20
     - ota_cm never applies a negative disturbance at a phase end, and a
       window can hold the tail of the disturbance before it.
     - medium
     - Both signs at every position, on a positive and a negative copy of
       each load case; pulses 2 1/8 clocks apart so each window ends before
       the next pulse; the bench fails where a drift ahead of a window could
       enter it.
     - ota_cm; tests/test_disturbance.py
   * - R21
     - The comparison pair is drawn AABB with no dummies; ap/an and sp/sn
       are unequal and couple differentially to the outputs.
     - medium
     - Comparison pair as a common centroid (ABBAABBA) with dummies; the
       refresh nets mirrored about the cell's centre.
     - ota_ac vocm over 16 samples; the extracted netlist (design notes)
   * - R29
     - `make ringdown` stops in a fresh clone: the extracted OTA is not
       built by the target.
     - medium
     - The targets that simulate the drawn OTA build it when it is missing
       or older than its sources; plots and records say what to run first.
     - a fresh clone with an empty HOME (README, Use)
   * - R32
     - ota_settle and model_q's settling deck stopped at their first time
       step at fast devices, 1.9 V, -40 C, high passives.
     - low
     - The deck starts as the clocked ota_ac deck does (reset as in the
       filter, no servo, a bias each); the crossing is added.
     - make crossings (doc/crossings_table.md)
   * - R33
     - Row 3 is never judged with the outputs carrying signal: with every
       copy's differential at 0.6 V, ss_hot reads 38.9 ns (35.8 ns at rest),
       1.1 ns inside the limit and less than the mismatch spread.
     - high
     - ota_cm judges each OTA at rest and held 0.3 V a side in both
       polarities. The common-mode share is 140 uA with a diode of its own
       size on a 280 uA comparison tail and a 60 um pair, so the loop is
       faster and its margin with OTA2 holding higher.
     - ota_cm at every corner and sample; ``make cm-mismatch``
       (doc/ota_cm_mismatch_ss_hot.md)
   * - R34
     - Only the integrating loads are disturbed: the share edges are judged
       on a load the OTA does not have then, and a tt probe with OTA2's
       holding load rang back 21%.
     - medium
     - Copies in the filter's loads switched by korq_clkgen's phases, judged
       against an undisturbed run, outside CI for its time; the holding
       case's ringing is traced to the floating summing nodes (design
       notes).
     - ``make cm-clocked`` (doc/ota_cm_clocked.md)
   * - R35
     - doc/crossings_table.md predates the redraw and shows row 3 missed at
       slow devices with low passives (46.43 ns).
     - medium
     - ``make crossings`` on the drawn OTA, ota_cm as in CI.
     - doc/crossings_table.md
   * - R36
     - The 1 mV tolerance is held but the disturbance's size is not (99.48 mV
       at ss_hot), and a one-sign train's residue reads as an opposite error
       in the next window.
     - medium
     - The bench stops under 100 mV; signs alternate within a train; each
       window is judged against the copy's own clock ahead with its drift
       extrapolated.
     - ota_cm; tests/test_disturbance.py
   * - R26
     - The ring-down's input step is fixed at 0.9 V, sized once at tt:
       ss_cold rings to 0.305 to 0.310 V peak (24% low), a tt sample to
       0.377 V, so rows 4 and 5 are judged below the planned 0.4 V where the
       headroom is least.
     - medium
     - A 0.92 V step at the mid codes; each trimmed ring-down's step sized
       from the peak of the ring-down before it; every step and peak
       printed and held by stretch rows at 0.4 V +- 5%. The ss_cold
       shortfall is the state the reset leaves (R22), not the step.
     - filter_trim (ringdown_step_v, ringdown_peak_v, r26_peak); model_q
       (peak_ringdown_v, r26_peak_model)
   * - R31
     - A clock slip that makes phiXd fall with phiX changes no figure of
       the sign-off run (f0 and Q at tt move by 0.02% and 0.01%), so what
       bottom-plate sampling buys is not visible.
     - low
     - clkgen's lag of each delayed phase behind its phase carries a
       stretch row at the plan's value (0.5 to 1.5 ns); the mid-code
       ring-down at about 0.1 and 0.4 V peak shows f0 and Q against the
       amplitude.
     - clkgen (delay_phi1_ns, delay_phi2_ns, r31_lag1, r31_lag2);
       ``make linearity`` (doc/ringdown_linearity.md)
   * - R22
     - During rst both refresh phases are forced, so avg sits at vcmh, x =
       x_ref and the common-mode loop is open; its current error flows
       through the mid-rail ties and Cc charges off. At ss_cold the output
       common mode one clock after release is 72 mV from vcm and 46 mV at
       the sampling instants.
     - medium
     - A second reset pin, rcm, carries the forced refresh and the ties to
       vcmr; korq_ctrl raises rcm for the first 2 of rst's 14 clocks, so
       the loop holds the outputs for 12 clocks while the refresh removes
       the forced state's error (14.5% a clock at ss_cold).
     - filter_trim (release_cm_err_mv, cm_sample_err_mv; r4_release_cm,
       r16_cm_sample) at every corner and sample; ctrl_bench; startup
   * - R23
     - The specification's model covers capacitor mismatch, but nothing in
       the model drew it: capacitors.arrays averaged the p and n sides and
       Arrays had no spread, so the untrimmed spread of f0 and Q and the
       share of parts that the trim brings inside rows 4 and 5 were unknown.
     - medium
     - korq.mismatch draws every unit of each side from the kit's MIM
       matching (sw_mm_cmim = 4.7e-3 um, 0.094 to 0.216% a unit), the sides
       apart, with fixed seeds; the differential circuit takes the mean of
       its sides' coefficients; each part is measured at the mid codes and
       trimmed with steps that do not know its draw. Over 10,000 parts:
       sigma 0.0124% in f0 and 0.0287% in Q untrimmed, all inside rows 4
       and 5 after trim; 200 ngspice mismatch samples agree within 2% on
       every sigma.
     - tests/test_mismatch.py; ``make cap-mismatch`` (doc/model_mismatch.md;
       cap_samples in records/korq_records.toml)
   * - R25
     - The ring-down fit gates on rms residual <= 1% of A alone: a
       96-sample ring (500 kHz, Q 5, 0.4 V peak) clipped at 0.36 V is taken
       with Q 5.138 (+2.8%, rms 0.89%), while white noise of 1% of A is
       refused in 6 of 20 seeds with Q off 0.67%.
     - medium
     - The residual is judged against the record's noise floor, read from
       its sample-to-sample differences: rms within the larger of 0.2% of A
       and 2 floors, every sample within the larger of 1.2% of A and 5.5
       floors, and Q's standard error from the floor within 1.5% (half a Q
       step). A clip under 1% noise is still mostly taken (listed misses).
     - tests/test_fit.py (clips of 5 and 10% at 48 and 96 samples, 1% noise
       over 20 seeds, three transistor ring-downs at tt)
   * - R30
     - korq_ctrl's inputs have no synchroniser: sen loads seven q/f flops
       and cal_start feeds busy, rst and count. The datasheet's window is
       0 to 25 ns after the rising edge, but the benches change the inputs
       at the falling edge.
     - medium
     - cal_start, sen and sdi each pass a two-flop synchroniser, with equal
       chains for sen and sdi; the logic acts two clocks after the edge
       that takes an input, so rst, rcm and busy rise on E0 + 2. The flow
       times a change from 5 ns after an edge to 5 ns before the next; the
       datasheet gives the latency, the window and that the serial port
       needs a host at clk's rate.
     - ctrl_bench (every input, rst_n too, changed on the edge, within 1 ns
       of it and anywhere between); ctrl_reset; ctrl_flow;
       tests/test_ctrl_benches.py, tests/test_ctrl_cosim.py
   * - R27
     - Row 7 cannot tell whether the model's terms are right: the ideal
       capacitor-ratio Q alone is within +0.51% (ss_cold), +1.13% (ss_hot)
       and +0.69% (tt) of the ring-down.
     - medium
     - model_q prints the ideal model's errors beside the model's. A record
       outside CI runs model_q at 10, 35 and 3 uA into ibias at the four
       corners and with the planted vbnc fault at tt: with the fault the
       ideal is off by 4.37% and the model by 0.11%; at 35 uA (ideal +5.4
       to +24.8%) the model carries 55 to 80% of it, the rest being the
       OTA's gain compressing with swing; at 3 uA the model's settling term,
       from a 0.5 V step that slews, overstates the error (model +5.7 to
       +18.2%, ideal within 3%): open.
     - model_q (q_ideal_err_pct, f0_ideal_err_pct); ``make model-terms``
       (doc/model_terms.md)
   * - R24
     - The trim pick knows what a test program cannot: filter_trim takes
       the steps between codes from its own run's capacitors, each
       mismatch sample's draw included.
     - medium
     - The steps come from model/korq/typical.json, which ships with the
       IP (korq_top's capacitor arrays at tt, ideal OTAs; written by
       scripts/typical_model.py, make typical-model, from a tt run's
       capacitor listing); filter_trim and ``python3 -m korq.trim
       --model`` pick from it and the measured ring-downs alone. A
       missing or garbled file fails before anything is simulated.
     - filter_trim (q_code, f_code, f0_err_pct, q_err_pct, ringdowns;
       rows 4 and 5) at every corner and sample; tests/test_trim.py,
       tests/test_typical_model.py
   * - R37
     - OTA2 holding: the common-mode return ratio leaves 52 deg (cut at g),
       50 (at x) at tt; x/(xr - x) read 68.
     - high
     - Return ratio at both cuts; followers 60 uA, L 0.4 at g, share
       160 uA.
     - ota_cm
   * - R38
     - The trim procedure did not say which f0 it fits; the ring's zero
       crossings read 0.5% low at Q 5.
     - medium
     - Fit it: f0 is the fitted pole's natural frequency, |s|/2pi.
     - tests/test_fit.py (test_known_f0_and_q)

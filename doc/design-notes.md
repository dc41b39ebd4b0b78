# Korq design notes

Each design failure met while building Korq, with its cause and its fix (or
why it is still open). A figure names the run that made it. "tt run" means
`signoff sim signoff/korq.toml BENCH --corner tt --samples 0` on 2026-12-23 or
24 with the design as it stood at that step; "CI run" means the whole
`signoff run` of .ci/run on a clean clone of commit e8bd799 (2026-12-24),
whose table is the README's table of results.

## First landing: the resonator on transistors

### Mid-rail transmission gates, PMOS fingers (R2)
Failure: a transmission gate drawn with wide PMOS fingers hardly conducts near
0.95 V at ss_cold (1.7 V, -40 C): its Ron*C for Ca exceeded the plan's 3 ns.
Cause: at mid-rail the PMOS has about 0.1 V of overdrive; in the kit's model a
narrow pfet_01v8 finger has a lower |Vt| than a wide one.
Fix: korq_tg draws its PMOS as 1 um fingers (about twice the conductance at
mid-rail, ss_cold) and its NMOS as 8 to 16 um fingers. tg_ron, CI run:
worst Ron*C 1.80 ns over 0.5 to 1.4 V at ss_cold, 0.096 ns at tt.

### Trim switches in series with the integrating capacitors
Failure: a mid-rail transmission gate in series with each CI trim unit on the
output side added a slow RC in the integrator's feedback at ss_cold.
Cause: the output side sits at vcm, where both devices barely conduct.
Fix: the trim switch is an NMOS on the summing-node side, at vcmi (about
0.26 V), where it has 1.5 V of overdrive; an off unit's top plate is tied to
vcmi by a second NMOS, never left floating. The arrays therefore take vcmi
where the plan named vcm (ports `top bot f0 f1 f2 vcmi vdd vss` and
`top bot q0 q1 q2 q3 vcmi vdd vss`). cap_check, tt run: CI 3.80 to 4.15 pF,
1.25% a step; Cq 0.238 to 0.380 pF, 3.03% a step.

### Joined source followers sense the peak, not the common mode (S1)
Failure: the plan's two followers with joined sources act as a maximum
detector: with 0.25 V a side the higher output takes the follower current and
the loop pulls the output common mode down by about 0.2 V.
Fix: outp and outn are averaged by two equal MIM capacitors (8.5 x 8.5 um),
with back-to-back PMOS pseudo-resistors for the DC level, ahead of a single
follower. ota_ac, tt run with the first-cut common-mode loop: vocm_v 0.910 V
at zero signal and at 0.5 V differential swing; after the loop was resized
(below), 0.914 V at both (CI run). The DC path of this average is the open
failure "Power-up leaves the common-mode average charged wrongly".

### Common-mode step on the reference shows a slow tail
Failure: ota_cm stepping the OTA's vcm pin by 100 mV read a common-mode
settling of 175 ns (tt run).
Cause: the parasitic capacitance of the average node (mostly the follower's
gate) forms a divider with the averaging capacitors (about 14%); only the
GOhm pseudo-resistors restore the DC level, over milliseconds. A step of the
reference is not a disturbance the filter meets: vcm is a decoupled DC level.
Fix: ota_cm disturbs the outputs as the filter does, with a common-mode charge
(1 ns current pulses, both signs) on both outputs, sized for at least 100 mV
(cm_peak_mv prints the smaller peak of both signs).

### Common-mode loop too slow for 40 ns
Failure: with the charge disturbance, ota_cm read 86 ns (OTA1 integrating) at
tt.
Cause: two parts. The common-mode loop crossed over at 14 to 16 MHz with a
60 uA common-mode share of the sinks; and the common-mode charge that flows
through CI, Cin and Ca into vcm moved vcm by about 15 mV and came back about
1.5 mV low, recovering over more than 100 ns through the vcm divider, and the
OTA's reference followed it.
Fix: the common-mode share is 120 uA a side (MGP, MGN at L 0.5, fed from a
60 uA diode), the fixed sinks drop to 180 uA so the total is unchanged, the
comparison tail is 120 uA; the comparison pair is 20 um, which keeps 64 deg
with OTA2 holding (30 um gave 59.6 deg, 15 um settled too slowly). In
korq_bias the vcm divider is 8 fingers of 4/2 um (was one 4/2 um device) and
vcm's decoupling is 12 x 1.8 pF (was 6). With four divider fingers, ota_cm
read 7.8 to 24.9 ns at tt but 40.1 ns at ff_hot, from a 1.4 mV tail on vcm;
eight fingers gave 21.3 ns at ff_hot (the ff_hot deck run by hand).

### First transient step of ota_cm
Failure: ota_cm at ss_hot and ff_hot stopped with "timestep too small" at
1e-16 s, on a bias node, while the same deck passed when run outside signoff.
Cause: an operating point reached by gmin stepping in a deck of five OTAs,
each with its own bias and its GOhm common-mode average nodes; the first
Newton step of the transient is marginal, and signoff's spice settings tipped
it.
Fix: the deck sets method=gear, reltol=1e-4 and gmin=1e-13 S; the circuit is
unchanged.

### Power-up leaves the common-mode average charged wrongly (closed by the refresh)
Failure: startup, tt run: 8 us after a 1 us supply ramp the output common mode
is 26 mV above its settled value (0.915 V, from a reference run started at the
operating point), and flat: the common mode is never ready in the record, and
the row is not met (the bench prints the record's length, 7.94 us, as a lower
bound). CI run: 26, 26, 25 and 29 mV from final at the end of the record at
tt, ss_cold, ss_hot and ff_hot.
Cause: the average node's DC level hangs on GOhm pseudo-resistors. During the
ramp it is coupled to vdd and to x through the follower's gate, and to the
pseudo-resistors' wells; the charge it picks up leaves about 30 mV of error,
which decays over milliseconds.
Attempts, each run at tt:
1. The bench first took the record's last sample as final and read 2.06 us;
   judged against a reference run from the operating point it shows the
   27 mV tail. Kept: the bench is right, the circuit misses.
2. A reset equalizer: rst added to korq_ota, two 2/0.15 um NMOS from avg to
   outp and outn, body at vss. ota_ac's operating point then put the outputs
   at 1.71 V (gain 7.8 dB): the NMOS drain junction and its gmin at avg draw
   about 1 pA, more than the pseudo-resistors carry, so avg is no longer set
   by the outputs. Replacing the pseudo-resistors by NMOS ones did not help
   (outputs at 1.55 V).
3. The same equalizers with their p-well tied to avg: at 0.5 V differential
   swing the p-well forward-biases by 0.25 V toward the lower output, and
   vocm_v rose to 0.998 V. Reverted; korq_ota keeps the plan's ports.
A whole run (CI of commit 9ee8a5d, 2026-12-24) added a worse sign: at
ss_cold the reference run's own operating point (rst held, reached by gmin
stepping) put V1's common mode at 0.60 V and V2's at 0.37 V, where the
power-up record ends at 0.889 V. Once rst was driven through its 1 kohm (CI
run) the same operating point landed at 0.863 V: the state follows the
solver's path. At ss_cold the average node carries femtoamperes either way, so an
operating point leaves it wherever the solver's gmin puts it: the circuit has
no defined DC state there. The OTA benches' operating points (vocm_v 0.862 V
at ss_cold) and the ring-downs, which start from operating points, reached
the intended state in every run so far, but nothing in the circuit makes
them.
Next: a DC path for the average that dominates junction leakage and stays
odd-symmetric at full swing. Separate followers on each output, without the
capacitors, fail on headroom (x is 0.17 V at ss_cold, and the lower output's
follower would fall 0.25 V further at full swing). Candidates: a
bias-defined pseudo-resistor (each half's gate held a diode drop above its
middle node by a nanoampere current, so its conductance tracks a current, not
leakage; it needs currents of a few nA for 20 MOhm, or the outputs' load
costs gain), or a clocked refresh of the averaging capacitors.

### Planted fault that voided its own run
Failure: the first planted fault swapped the comparison pair's drains (a sign
error in the common-mode loop). With it the outputs go to a rail, the OTA's
gain collapses, ota_ac's crossover measures find nothing and ngspice voids
the whole run, so vocm_v is never judged: a crash, not a catch.
Fix: the planted slip is a miswired pseudo-resistor (outn's wired to outp),
which leaves the loop working and is caught by the full-swing vocm_v case
(0.665 V at tt, on a copy with the patch applied).

### Clock generator bench lighter than the filter
Failure: found when the benches were read over: the clkgen bench loaded each
phase with one transmission gate of each branch size a side but not with the
next stage's input branch (2 x 122 um a phase), and its top-plate load was
40 um of NMOS where the filter and the next stage put 48 um on each phase. Its
gap, window and edges were therefore read at about 85% of the real load.
Fix: the bench carries the next stage's gates and 48 um of top-plate
switches. clkgen, tt run: gap 2.26 ns before, 2.29 ns after; ss_hot run: gap
2.98 ns before, 3.01 ns after, integrating window 59.5 ns, edges under
0.4 ns. The drivers were already sized for about 2.8 pF a phase and are
unchanged.

### Reset pin driven without its source resistance
Failure: filter_idd and startup drove rst straight from an ideal source,
where every other control pin of the bench goes through 1 kohm.
Fix: both drive rst through 1 kohm; filter_idd is unchanged at 1.858 mA
(tt run).

### The resonator's own devices were written as MOSFET primitives
Failure: the first ring-down stopped with "can't find model
sky130_fd_pr__nfet_01v8".
Cause: the kit's devices are subcircuits; signoff rewrites the listed cells'
M lines, but korq_top is not a listed cell.
Fix: every device in korq_top and in the bench fixture is an X instance.

### Command bench without the model's packages
Failure: filter_trim stopped with "No module named scipy".
Cause: the command ran the system python3, outside the project's venv.
Fix: the command runs .venv/bin/python; `make venv` (CI) builds it.

### Ring-down step size
Failure: the first ring-down peaked at 0.353 V differential for a 0.8 V step,
short of the 0.4 V the specification names.
Fix: a 0.9 V step: 0.398 V peak (filter_trim, tt run).

### Common-mode glitch when phi1d falls (open, R16)
Seen: filter_trim, tt run: about 1 ns before phi2 rises, V2's common mode dips
by about 170 mV (V1's by 70 mV) and recovers within 5 ns, before any branch
samples it. The whole waveform therefore reaches 0.50 V from vcm on V2
(glitch2_v) although the settled swing is 0.29 V (swing2_v).
Cause: the Ca bottom-plate gates (343 um NMOS and PMOS) open at mid-rail,
where the NMOS carries most of the channel charge; the clkgen bench (tt run,
full switch load) shows phi1d falling 46 ps before phi1db rises, so the edges
are not skewed.
Fix: none yet. Candidates: smaller Ca gates (Ron*C is 1.8 ns at ss_cold
against 3 ns allowed), or dummy half-size devices.

### vcm follows the supply
Seen: korq_bias makes vcm from two matched NMOS diodes, so vcm = vdd/2: 0.90 V
at 1.8 V and 0.85 V at 1.7 V, under the plan's 0.95 V +- 50 mV budget at the
low supply (bias, tt run: 0.900 V). No locked row judges vcm itself; the
output common mode (0.75 to 1.05 V) and the swings are judged.
Fix: none yet.

## Second landing: the clocked refresh of the common-mode average

The pseudo-resistors are gone. A refresh capacitor Cs a side is charged
between vcmr (a quiet copy of vcm) and vcmh while its OTA integrates, and
shares with Cc while the OTA holds (OTA1 on phi1, OTA2 on phi2), so that
avg - vocm = vcmh - vcm at DC. korq_bias gains the vcmh and vcmr dividers and
korq_clkgen the refresh clocks r1 and r2 (phiX or rst, from the undelayed
phases). "tt run" below means `signoff sim signoff/korq.toml BENCH --corner tt
--samples 0` on 2026-12-24 with the design as it stood at that step.

### vcmh cannot be a shift of vcm (R15)
Fix: vcmh is its own two-diode divider from vdd whose lower diode has a third
of the upper one's width. bias, tt run: Delta = vcmh - vcm = 0.097 V; the
crossings' bias runs read 0.062 V (slow, 1.7 V, -40 C) to 0.107 V.

### False operating point of the small-signal aid
Failure: ota_cm's loop-gain deck, five OTAs on one bias, converged by gmin
stepping to avg at 3.4 V and vcmh at 2.5 V; no crossover was found.
Cause: the aid avg = vocm + vcmh - vcm is an ideal source: with the loop
saturated it has a second solution above the rails, reached through the
off switches' junctions.
Fix: the aid is clamped to the rails (a refresh cannot leave them either).

### 1e12 H chokes in a transient
Failure: with the aid's 1e12 H chokes in the same deck as the clocked
transient, the transient stopped at its first step ("timestep too small").
Fix: ota_ac and ota_cm are command benches that run their small-signal deck
and their clocked transient deck apart (benches/*.cir); the chokes are 1e6 H,
open at every crossover.

### A disturbance caught as the refresh switches open (R13)
Failure: ota_cm sweeps its 100 mV common-mode charge across one clock (eight
positions, T/8 apart). A disturbance at a phase end left 1 to 2.5 mV on Cc,
which the refresh removes only at about 10% a clock, so 1% settling failed.
Attempts, each an ota_cm tt run:
1. Cc 208 fF, Cs 54 fF, 4 um switches: 2.5 mV left (OTA2 at its share
   opening), settling not reached in the 250 ns window.
2. Cc 297 fF, Cs 35 fF, 2 um switches: 1.5 mV left, 250 ns.
3. Cc 524 fF, Cs 54 fF: 70 and 92 ns. Cs 35 fF with the same Cc: 194 ns,
   since the residue then decays more slowly.
4. Attempt 3 with the OTAs' charge reference on vcmr, a divider the bottom
   plates' charge never reaches (vcm itself carries a tail of about 1.5 mV
   after a disturbance), and 1 um avg-side share switches, whose channel
   charge follows avg: 31 and 35 ns. Kept.
The larger Cc loads each output with 0.52 pF more: ota_settle at ss_hot rose
from 39.2 to 42.3 ns (tt runs at the corner).

### The reset state was not the refresh's steady state (R11, open)
Failure: filter_trim, tt run: with rst held, both refresh phases on, avg sits
at vcmh, but the outputs went to 1.08 V, 0.18 V above vcm, and came back at
about 10% a clock after release (release_cm_err_mv 126 mV).
Cause: with avg held, the common-mode loop is balanced at x = xr, and its
small current error flows into the outputs, whose only path to vcm was the
2 um refresh switches in series.
Fix so far: rst ties the shorted outputs to vcmr through a 40 um
transmission gate a side. tt run: 0.961 V at the operating point,
release_cm_err_mv 51.7 mV, against the R4 budget of 30 mV (stretch row
r4_release_cm, missed). The ring-down's f0 and Q are unchanged (490.7 kHz,
5.074 at the mid codes). A stronger tie is not possible at ss_cold, where a
mid-rail gate conducts poorly; the next step is to cancel the loop's current
error at x = xr (the share of the common-mode sinks against the diode).

### Power-up reference run too short
Failure: startup, tt run: the reference run (rst held 1 us, then 3 us) had
not settled from the reset state and read 15 mV above the power-up record.
Fix: the reference runs 8 us. tt run: t_ready_us 3.94 us.

### Bench-only subcircuit includes
Failure: korq_ota's own configuration includes korq_bias, korq_tg and
korq_clkgen as plain schematics for the ota_ac bench; their MOSFET lines
failed with "can't find model", since only listed cells get their M lines
rewritten.
Fix: those three cells write every kit device as an X instance, as korq_top
does.

### The planted fault edited devices that are gone
The first planted slip miswired a pseudo-resistor. The new slip is in the
refresh reference: the vcmr divider's lower diode typed from the vcmh
divider (two 4 um fingers), which lifts vcmr above vcmh. The fault check of
the whole sign-off run shows where the output common-mode row catches it.

### Extracted OTA five times slower to simulate
Failure: on Magic's netlist of the drawn OTA, ota_cm at tt ran past 9 minutes
(2.4 minutes on the schematic) and a ring-down at ss_hot took 5 minutes.
Cause: Magic writes every finger as its own transistor, 236 instances for the
schematic's 38 MOS devices.
Fix: scripts/merge_fingers.py merges parallel fingers (same model, gate,
bulk, length and width between the same two nets) into one device with nf
fingers and the summed junction areas; every wiring capacitance is kept.
signoff simulates that netlist (`extracted` in both configurations) and
checks that it matches the schematic. ota_ac at tt then took about 2.5
minutes with the machine loaded.

### A common-mode disturbance at a phase end, on the extracted OTA (closed in the fourth landing)
Failure: ota_cm on the extracted netlist, tt run: the disturbance that lands
on a refresh opening leaves about 2 mV (0.3 mV on the schematic), and the
case at the start of phi2 for OTA2 settles in 42.8 ns. The row of 40 ns is
missed; away from the phase ends every position settles in 25 to 35 ns.
Cause as first written here, and wrong: the share switches' lag while the
1 ns charge pulse is on. The two-step opening planned from it would not
have removed the residue. The cause is charge partition at the opening and
the charge that ap/an pick up while they are held, both set by their
capacitance to fixed and to moving nets; see "The residue at a share
opening and at a share start" under the fourth landing.

### First time step of the clocked ota_ac deck
Failure: whole runs stopped ota_ac's clocked transient at its first time
step, at ff_hot once (on the bias input pin), at ss_hot in a later run, at
fast devices, 1.7 V, 125 C in the crossings, and at ss_hot in the planted
fault's copy ("trouble with node vbp" after gmin stepping); one ota_cm
loop-gain deck (tt sample 3) found no crossover after gmin stepping reached
a false operating point.
Cause: the operating point of the clocked deck hung on 1e6 H servos that
held the summing nodes, a state that gmin stepping reaches only barely.
Fix: the clocked deck resets the OTAs as the filter does (summing nodes held
at vcmi by 2 um switches, outputs tied to vcmr +- voff/2 by 40 um gates, both
refresh phases on) with no servo, gives each OTA its own bias with the bias
pin's 100 fF, and uses the Gear settings of ota_cm_tran.cir; the loop-gain
decks set nodesets near the intended state. ota_ac then ran at all four
corners and, on the planted fault's copy, read vocm_v 1.157 V at ff_hot. The
circuit is unchanged.

### Bottom-plate kicks, measured but not reduced (R16, open)
filter_trim now prints the peak common-mode excursion after the first four
clocks (kick_mv) and the worst common-mode error at the sampling instants
(cm_sample_err_mv, stretch row of 10 mV). Whole sign-off run of commit
1576961: kicks of 115 to 180 mV; the error at the sampling instants is 3.4
to 16.6 mV at tt, ss_hot, ff_hot and the six samples and 69 mV at ss_cold,
where the reset remainder of R11 adds to it. The share of junction charge
against edge skew was not measured: the clkgen bench reads the complementary
bottom-plate edges within 0.09 ns of each other, so skew is unlikely to
dominate, and the Ca gates (343 um, Ron*C 1.8 ns against 3 ns at ss_cold)
are the first place to trim junction and channel charge.

## Third landing: the model, korq_ctrl and the datasheet

The model (model/korq/resonator.py) steps the resonator a phase at a time by
charge conservation on each summing node, with finite gain (Kaneshiro, eq.
2.18) and a settling residue (eq. 2.28), and reads f0 and Q from the pole of
its one-clock state matrix. model_q takes the capacitors as its own ring-down
draws them (ngspice's `show c`), each OTA's gain, feedback factor, crossover
and input noise from an AC and .noise deck, and the settling residue from
ota_settle's waveforms. korq_ctrl drives rst and the trim pins of every
ring-down, co-simulated from its RTL through d_cosim and Icarus. "tt run"
below means `signoff sim signoff/korq.toml BENCH --corner tt --samples 0` on
2026-12-24.

### A block defined twice broke its parameters
model_q lists every block in `cell`, so signoff's netlist already defines
korq_bias and korq_tg when the OTA decks include them again. ngspice ignored
the second korq_tg but not its .param lines ("6 formal but 2 actual params"),
and the deck stopped. Fix: the deck runner (benches/deckrun.py) leaves out a
block schematic that signoff's netlist defines, with a unit test.

### .noise kept no vectors after an AC run with a save list
The first model_q_ota.cir stopped with "no data saved for Noise analysis":
the `save` list of its AC run excluded what .noise writes. Fix: `save all`
before each noise run.

### Settling residue of the wrong sign
The first blocks.settling_residues took (v_sample - v_final)/(v_final -
v_start), the opposite sign of Kaneshiro's e^-alpha2. Its known-answer unit
test (an exponential with a given residue) failed at once. Fix: the sign of
eq. 2.26, (v_sample - v_final)/(v_start - v_final). The tt run reads residues
of -2.8e-6 (OTA1) and -1.1e-5 (OTA2): a slight overshoot, negligible for Q.

### Solver notes inside the capacitor listing
The whole sign-off run of commit 2be0a03 lost model_q at ss_hot and in three
samples: "line 1014: 6 values for 3 devices". ngspice writes its gmin-stepping
notes to stderr, which the deck runner merges with stdout, and one landed in
the middle of a `show c` line. Fix: both decks write the listing to a file of
its own (`show c : c > FILE`); the reader still fails on a garbled line.

### XSPICE lowers the transient tolerance of the whole circuit
With korq_ctrl's d_cosim and bridges in the ring-down, ngspice set trtol to 1
for every device. Three tt runs of the mid-code ring-down side by side (one
without the logic, one with it, one with it and xtrtol) read 38k, 79k and 42k
time points, about 190, 340 and 215 s of CPU (the bench's children's time,
shared by the three), f0 496,857, 496,892 and 496,921 Hz, Q 5.0764, 5.0750
and 5.0757. `set xtrtol=7` before `run` is kept: it restores the default
tolerance.

### The co-simulated logic needs ngspice's own iverilog
ngspice's ivlng runs only .vvp files of its own Icarus version; an older
iverilog on PATH wrote files that it refused. benches/ctrl_cosim.py compiles
with the iverilog installed beside ngspice.

### d_cosim outputs start at 0
Before the logic runs, d_cosim drives every output low, so the deck's
operating point saw rst low and the codes at zero. The co-simulation wrapper
sends the outputs whose reset value is 1 (rst, q3, f2) inverted, and the deck
inverts them back: the operating point is the reset state (rst high, mid
codes).

### Noise estimate over the stretch limit
model_q's tt run estimates 401 uVrms over 400 to 600 kHz against the stretch
row's 200 uVrms: kT/C of the switched branches alone gives 185 uVrms, and each
OTA's input noise (11 nV/sqrt(Hz) white, differential), sampled with its
closed-loop bandwidth of about 43 MHz, leaves 133 uV rms on its summing node
at every sampling instant. The plan's 175 uVrms did not count that sampled
OTA noise. Nothing was changed: the row is a stretch row, and a lower figure
needs a lower-noise OTA (larger input pair, smaller folding-sink
transconductance) or a narrower closed-loop bandwidth, each against the
settling row.

The estimate counts part of the loads' switch noise twice. model_q_ota.cir
runs .noise on each OTA in its integrating load, whose transmission gates
are on, so their thermal noise is in the OTA's input-referred noise; the
model's kT/C terms count the same switches again as the noise they sample
onto the branch capacitors. Per-device summaries of that .noise run (the
deck of model_q at tt from the .ci/run of 92464fa, rerun with a summary at
1 and 20 MHz) put the loads' devices at 3.4 and 6.4% of OTA1's input noise
power and 2.0 and 5.0% of OTA2's. With the OTAs' share of the tt estimate
(356 uVrms of 401, the rest kT/C), taking out 6.4% of it lowers the total
by about 10 uVrms (2.5%). The figure is left as it is, high by at most that.

## CI time (R9)
One 12 us whole-resonator ring-down at tt takes 114 s of CPU (filter_trim,
tt run with its mismatch samples: ringdown_cpu_s 113.6 s nominal, 110.9 to
117.4 s over six samples), 1.9 core-minutes, inside the 2 core-minute aim
but close to it: the stiffer common-mode loop and vcm of this landing added
about 9 s. filter_trim makes two ring-downs (mid codes, then the picked codes)
and a third only after a miss. The whole CI time is printed by .ci/run.

### Over the 30-minute aim (open)
With korq_ctrl in every ring-down (140 s of CPU at tt, 19.5 clocks before
release against 8.5) and model_q's own block runs and ring-down at four
corners and six samples, the whole run no longer fits 30 minutes on 8 cores.
The whole sign-off run of commit 2be0a03 spent, summed over its runs (from
each run folder's file times): filter_trim 69 core-minutes (14 runs, four of
them the 12 MHz stretch row), ota_cm 63 (20), ota_ac 37 (20), ota_settle 22
(20), model_q 19 (10, five of which stopped early on the listing fault above;
about 45 when all ring down), startup 12 (4), the rest under 3; the spec
check took 1709 s and the three faults 299 s. Tried and not adopted:
- a 1 ns largest time step in the ring-down (0.5 ns now): 10% less CPU, f0
  and Q within 0.03%;
- KLU in the transient decks: 24% less CPU in ota_cm_tran, 10% in
  ota_ac_tran, 16% in the ring-down (each a tt run of the deck alone), but
  ota_settle's transient ended after two time points with no error message
  under KLU, so every deck would need its own trial at every corner.
Neither brings the run near 30 minutes. The benches and sample counts that
the time comes from are the specification's (16 samples for the OTA rows, 6
for the resonator rows, every corner for the 12 MHz row).

## Fourth landing: common-mode settling on the redrawn OTA

"tt run" below means `signoff sim signoff/korq.toml BENCH --corner tt
--samples 0` on 2026-12-24 or 25 with the design as it stood at that step,
on the extracted OTA unless said otherwise. ota_cm's residue is the
disturbed copy's common mode less the undisturbed copy's, 60 ns after the
pulse, against its mean over the 5 ns before it.

### The residue at a share opening and at a share start
Failure: on the OTA drawn in the third landing, ota_cm at tt left 2.15 mV
(OTA1, disturbance at 0.000 of a clock, its share opening) and 2.34 mV
(OTA2, 0.500) after 60 ns, 1.8 mV at 240 ns, so cm_settle read the whole
250 ns window; at the other phase end (the share start) 0.67 and 0.84 mV.
Cause, from the extracted netlist and the waveforms of avg, ap and sp
against the undisturbed copy, two terms:
1. At the opening, charge partition. With dVo the output common-mode error
   at the opening, Cor and Cgr avg's capacitance to the outputs (2 Cc and
   wiring) and to fixed nets, Cod and Cgd the leaving Cs plate's to the
   outputs (Cs) and to fixed nets (switch junctions and wiring), avg keeps
   dVo (Cgr Cod - Cor Cgd) / (Ctot (Cor + Cgr)), which the refresh removes
   at Cs/(Cs + Cc) a clock. ap/an carried 27.4 fF of wiring to fixed nets
   (ap 9.5, an 17.9 fF; an to vcmh alone 6.4 fF). The same deck with that
   wiring taken out of the netlist left 0.68 and 0.86 mV; with 100 fF more
   from avg to vss as well, 0.17 and 0.38 mV, and with 200 fF, -0.24 mV:
   the balance Cgr/Cor = Cgd/Cod nulls it.
2. At the share start, ap/an are held at vcmh by the charge switches while
   the disturbance moves avg and the outputs; their coupling to those nets
   (10 fF over both sides, an to outp 4.56 fF and ap to avg 2.11 fF the
   largest) takes a charge of about that times dVo, which enters avg when
   the share closes: 1.07 mV on Cs for +100 mV in the probe run. No balance
   removes it; only short ap/an stubs do (0.08 mV with 0.3 fF left).

Attempts, each an ota_cm run of the design at that step:
1. Layout: the refresh switches moved from rows C, D and F to two rows
   under the Cs units, which sit side by side at the cell's centre between
   the two Cc units, mirrored about it; ap/an and sp/sn are stubs of their
   own trunk slots, the clocks short gate tracks above the islands. On the
   re-extracted OTA ap and an have 3.2 and 3.1 fF to fixed nets and 1.605 fF
   each to avg (an earlier version of this note gave 1.37 fF, a misreading
   of the extracted netlist).
2. Balance: a 5.3 um MIM (XCB, about 60 fF) from avg to vss, and Cs from 54
   to 90 fF, which halves the Cgr needed. Avg-side switches of 0.5 um:
   all positions at tt within 23 ns, but the common-mode margin with OTA2
   holding fell to 59.3 deg with the comparison pair at 36 um; 24 um gives
   66 deg (tt) and 29.2 ns.
3. ss_cold: with the PMOS of the 0.5 um avg-side gates in the vdd well, ap
   stood 53 mV from avg through a whole share phase (probe run of the
   ss_cold deck): the gate hardly conducts at 0.93 V with 1.7 V and -40 C,
   and a positive disturbance inside the share phase left 1.4 mV. Fix: the
   refresh PMOS in an n-well of their own at vcmh, which the switched nodes
   stay within about 0.1 V of (about five times the conductance at 0.9 V,
   ss_cold). With the output-side PMOS still in the vdd well, sp lagged a
   fast output step by 90 mV at 0.5 ns (probe), and the OTA2 share opening
   at ss_cold left 1.35 mV, whatever the balance unit or switch widths;
   with the output-side PMOS in the vcmh well too, 0.38 mV.
4. The share path's Ron Cs at ss_cold read 26 ns with 0.5 um avg-side gates
   (tg_ron's rc_share_ns, ss_cold run) against the plan's 15 ns; 1 um gates
   read 12.6 ns and are kept. That bench put each PMOS well on the swept node;
   with the wells at vcmh as drawn and each node over its own range it reads
   14.2 ns (below, The refresh switches as drawn). Final tt runs at the four corners (both signs at
   every position): 28.8 ns (tt), 32.8 ns (ss_cold), 35.8 ns (ss_hot),
   31.6 ns (ff_hot), every residue within 0.6 mV at 60 ns; cm_pm at least
   66.4 deg.

The aim of 32 ns is not reached at ss_hot (35.8 ns). What remains there is
the loop's own speed with OTA2 integrating (crossover 17 MHz at ss_hot),
not a residue; a wider comparison pair speeds it (36 um: 29.3 ns at
ss_hot) but costs the margin with OTA2 holding (59.3 deg at tt, under the
row's 60 deg).

### Runs outside signoff disagree at ss_cold
Running a copy of signoff's ota_cm deck directly in ngspice, with only
num_threads set, gave +0.36 mV where signoff's run gave -1.38 mV (ss_cold,
OTA2, 0.250 of a clock, the design of attempt 2). signoff's .spiceinit sets
ngbehavior=hsa, which changes how the devices are read. Every figure above
comes from runs with signoff's settings; the schematic trials made without
them were repeated before any size was kept.

### ota_cm's first clock edges at ss_hot
Failure: on the new OTA the ota_cm transient at ss_hot stopped with
"timestep too small ... trouble with node rst" (and, on a variant, "clk")
at a clock edge just after rst. The deck's options were Gear, reltol 1e-4
and gmin 1e-13. With abstol 1e-11 A and vntol 10 uV it runs at every
corner (chgtol 1e-15 or a 0.25 ns largest step also did, with more time
points). 10 uV is 1% of the 1 mV that the row judges.

### Both signs at every position (R20)
The bench applied positive disturbances at 0, 1/4, 1/2 and 3/4 of a clock
and negative ones in between, and a window could carry the tail of the
disturbance before it. Tried: one copy per disturbance in one run (34 OTAs
with their loads and biases): the run did not finish in signoff's 30
minutes; eight runs of six copies, one position each: about three times
the old transient's CPU. Kept: for each load case two disturbed copies, one
taking a positive train and one a negative train of eight pulses 2 1/8
clocks apart, so that the pulses fall T/8 apart and each 2-clock window
ends before the next pulse; 23 clocks in all (37 before). What a residue
still carries into the next window is measured ahead of it (the difference
one clock apart, at the same clock phase), and the bench fails where that
drift over the window exceeds a quarter of the tolerance.
That check failed every mismatch sample of the first version (tt run with
16 samples): there each copy has its own mismatch draw, and after the reset
the copies' common modes stood up to 134 mV apart and converged at about
11% a clock, so the reference copy drifted 13 mV a clock against the
disturbed one at the first window. The old bench subtracted only the mean
ahead of each window and so judged slopes of about 25 mV over a window in
its samples. Fix: no reference copy; the deck runs a second time with the
pulses off (qon = 0), and each copy is judged against itself from that run:
with the header's fixed seed the draws are the same, and the two runs agree
to 0.00 uV before the first pulse (tt sample 1). Largest drift ahead of a
window, four corners and two samples: 0.060 mV a clock.

### The OTA settling deck's start (R32)
The review saw ota_settle and model_q's settling deck stop at their first
time step at fast devices, 1.9 V, -40 C, high passives. The unchanged deck
ran at that crossing here every way tried (schematic and extracted OTA), so
the failure was not reproduced. The deck now starts as the clocked ota_ac
deck does: no 1e6 H servos; each OTA's summing nodes held at vcmi and its
outputs tied to vcmr through the filter's reset gates for 2 clocks, each
OTA with its own bias; the -0.25 V starting output comes from a charge
packet at 3 clocks. Settling moved by 0.2 to 0.3 ns (the tie gates'
junctions) and the start is within 3 mV of -0.25 V at every corner (it
drifted to -0.279 V at ff_hot with the servo). The crossing is in `make
crossings`.

## Fourth landing, completed: row 3 with the outputs swinging

"Run" below means `signoff sim signoff/korq.toml BENCH --corner CORNER
--samples 0` on 2026-12-25 on the extracted OTA, with the design as it
stood at that step; "schematic run" adds --schematic.

### ota_cm judged as the filter uses the OTA (R33, R36)
ota_cm now runs one pair of OTAs (OTA1 and OTA2, each in its integrating
load, its refresh clocked) three times: at rest, and with the outputs held
0.3 V a side in both polarities (differential servo at +-0.6 V, the
operating point's aid). Each OTA takes 16 pulses, 2 1/8 clocks apart: the
first eight alternate in sign over the eight eighths of a clock, the second
eight take the opposite sign at each position, so every position has both
signs and no train has one sign. The bench stops where a disturbance
reaches less than 100 mV, where a held output leaves its level by more than
50 mV, or where the drift ahead of a window is larger than before.

The second, undisturbed run is gone. Each disturbance is judged against
the copy's own waveform one clock ahead of it, repeated across the window,
with the drift of that clock extrapolated one step a clock
(waves.own_reference). On a six-copy form of the deck at tt, run disturbed
and undisturbed, the two references gave every one of the 96 settling times
within 0.2 ns. The run starts from an operating point whose average obeys
the refresh's DC law (the aid of the loop-gain deck, through 1e6 H), not
from rst: a forced refresh opens the loop and left the copies of a mismatch
sample tens of mV apart. What is left of the start decays at the refresh's
rate, so the first pulse comes at 12 clocks: at 10 clocks the ss_cold run
read 0.136 mV a clock ahead of the first window, over the 0.125 mV the
bench allows. The deck runs at ngspice's default reltol (every settling
time within 0.1% of reltol 1e-4 at tt, with 45% fewer time points) with
abstol 1e-11 A and vntol 10 uV: without these two, 10 of 16 mismatch
samples at ss_hot stopped on a clock edge 17.5 clocks in ("timestep too
small", first form of make cm-mismatch), and a pair a run: ngspice's time a copy grows with the size of the circuit (one
pair for 44 clocks took 118 s of CPU at tt, six copies in one run 383 s).

### Row 3 missed with the swing on the OTA as landed
Failure: with the bench above, the OTA as landed in the fourth landing's
first part read 41.3 ns at ss_hot (OTA2, -0.3 V side at 0.45 V, negative
disturbances), 37.5 ns at rest; 29.6 ns at tt, 32.9 ns at ff_hot. The slow
cases are negative disturbances with the swing, which take the low output
to vcm - 0.4 V; the loop-gain deck's case at 0.5 V differential is within
1% of its case at rest in crossover and margin, so the swing costs the
loop large-signal speed, not small-signal margin.
Cause: the loop's speed. With OTA2 integrating the common-mode loop crossed
over at 16.3 MHz at ss_hot. The comparison pair (24 um at 60 uA) sits near
weak inversion, where the loop's transconductance from x to the folding
nodes is at most I_G / (n Ut), I_G the common-mode share's current
(120 uA): a wider pair alone approaches that bound and no more. What limits
a faster loop is the margin with OTA2 holding, whose light load puts the
crossover near 130 MHz. A schematic probe of that case at tt (loop broken
at the replica's gate, each stage's phase at the 158 MHz crossover) read
-16.2 deg from the pair into the diode (the pole at g, gm(MD) over the
gates of MD, MGP and MGN, near 550 MHz), -4.6 deg in the follower and
+2.5 deg through the folding nodes: the diode's node is the lever.
Attempts (loop-gain deck, crossover of OTA2 integrating and margin of OTA2
holding):
1. Pair 30 um (schematic run, tt): crossover +7%, margin -1.9 deg; 36 um had
   left 59.3 deg extracted (fourth landing).
2. Diode the share's size on a doubled tail (240 uA), pair 60 to 80 um
   (schematic runs, tt): at equal speed the margin rose by 5 to 7 deg, the
   pole at g 1.7 times higher.
3. Share 140 uA (MGP, MGN 28 um; fixed sinks 160 uA), diode 28 um at 140 uA
   on a 280 uA tail, pair 80 um: schematic tt crossover 22.2 to 28.2 MHz,
   margin 71.6 to 70.3 deg, gain -0.13 dB (schematic runs of ota_ac at
   ss_hot, ff_hot and ss_cold). Drawn and extracted: ota_cm 27.1 ns at
   ss_hot with the swing, but cm_pm 63.2 deg at ff_hot, the pair's gate
   and drain capacitance costing 4 deg more than on the schematic.
4. Kept: attempt 3 with the pair at 60 um. Extracted runs: cm_settle
   21.2 ns (tt), 24.1 ns (ss_cold), 31.75 ns (ss_hot, -0.3 V side), 23.2 ns
   (ff_hot); at rest 27.1 ns at ss_hot; cm_pm 67.7 to 69.1 deg (was 66.4 to
   67.9 deg); crossover with OTA2 integrating 19.5 MHz at ss_hot; ota_settle
   43.1 ns at ss_hot (unchanged); the OTA draws 160 uA more. korq_ota.toml
   ends SIGNOFF PASS on the redrawn cell (DRC, LVS, gain 63.65 dB at
   ss_hot, the layout fault caught), whose size is unchanged.

### Row 3 in the clocked loads (R34, open)
`make cm-clocked` (doc/ota_cm_clocked.md) runs ota_cm's pulses on a pair
of OTAs in the filter's loads, switched by their own korq_clkgen as in
korq_top, at rest and held 0.3 V a side, each disturbance judged against an
undisturbed run of the same deck. The pulses are sized for each phase (a
holding OTA's load is several times lighter); every disturbance reached
108 to 124 mV. It runs outside CI: one corner takes six runs of a pair with
its clock generator and all its switches.
Seen, at every corner: the settling time reads the whole 250 ns window for
some positions, and errors of 28 to 42 mV remain 40 ns after a disturbance.
The largest late errors are steps at the following phase starts: a
disturbance at the end of OTA1's integrating phase (0.500 of a clock) is
sampled by Cq and Cb and stands on OTA1's floating summing nodes, and each
later phase start, which connects those nodes to the input branches, steps
the output common mode by up to 30 mV. The loop settles each such step
within 15 ns. Judging each phase start that comes after the error had
settled as a disturbance of its own (waves.event_settle) leaves 56 of the
96 disturbances within 40 ns at tt (48 at ss_hot, 32 at ff_hot, 18 at
ss_cold); the rest, worst an eighth of a clock after a phase start, carry a
residue of 1 to 13 mV for more than a clock. For the same reason these
copies cannot be judged against their own clock ahead, as ota_cm's are.
Cause, as far as the record shows: no loop sets the summing nodes' common
mode. Charge that a disturbance puts on them, directly while the OTA holds
(its summing nodes follow the output through CI) or through the sampling
capacitors, stays until the input branches' resets share it away, a part a
clock, and the input pair turns it into output common-mode current at
every phase start (below). The OTA's own loop is not the limit: in the
integrating load the same pulses settle within 31.75 ns at ss_hot.
Fix: none in this landing; the row stands judged on the integrating loads,
and this stays open in signoff/pending. Candidates: hold the summing nodes'
common mode (a reset of their average to vcmi in each holding phase), and
the input pair's n-well on a supply rather than on its tail.

### The holding case's ringing (R34)
Seen: a disturbance of the OTA holding rings back by far more than its
common-mode margin implies: 32 to 35% in the clocked loads
(doc/ota_cm_clocked.md), against under 1% while it integrates. A tt run of
OTA2 in its static holding load on the drawn OTA (1 ns, 0.1 mA pulses a
side): 150 mV peak, swinging back 54 mV (36%) 4 ns later. A two-pole loop with the measured crossover and margin
(146 MHz, 68.1 deg) rings back 2.0% for the same pulse. That margin was
ota_cm_ac.cir's reading before it cut the loop; the return ratio read 52
deg in this load (R37, Seventh landing).
Cause: in the holding load the summing nodes float, tied only to CI2, so
the input common mode follows the output's: 148 mV of the 150 mV in the
same run. That step drives the input pair's tail node, whose n-well is tied
to it, and the displacement current through the tail's capacitance leaves
the pair's drains, so the folding nodes see a common-mode current that does
not pass through the loop. The same run with 20 pF from each summing node to
vcmi rang back 1.3%. In the filter a holding OTA's summing nodes float the
same way; the next phase start connects them to the input branches, which
take the input common mode back to vcmi.

### The refresh switches as drawn (R19)
tg_ron now keeps every refresh PMOS well at vcmh from korq_bias and sweeps
each gate over its own node's range: the output-side gates over vcm +-
0.4 V (0.3 V swing and 0.1 V disturbance), the others over their reference
+- 0.1 V. rc_share_ns and rc_charge_ns read 14.2 ns at ss_cold (12.6 ns on
the bench before), 1.5 to 1.6 ns at tt and ss_hot, 0.7 ns at ff_hot (runs
of tg_ron at the four corners). The 1 um avg-side gates are weakest about
50 mV under vcmh at ss_cold (107 kohm), 9.6 ns of the 14.2 ns. With outp at
vcm + 0.4 V the output-side PMOS junctions sit 0.26 to 0.34 V forward of
their vcmh well: about 17 nA a gate at ss_hot, into vcmh.

### CI time on this state (open)
ota_cm now costs about what it did: three runs of one pair for 46 clocks
against two runs of four copies for 23 clocks; at tt, lightly loaded, 3 x
118 s of CPU for the pairs against 374 s for the old bench (runs of both
decks). Under a full machine every run takes about twice its CPU alone. The
.ci/run of fbe545d read ota_ac 6.2 to 7.4 minutes a run, ota_settle 4.3 to
5.0 and ota_cm about 13.5, and had not finished 55 minutes in, where the
.ci/run of d1d775c took 36 minutes whole. The same ota_settle run on the
OTA as landed and as resized, side by side during that run, took 4.7 and
4.8 minutes of CPU, so the difference is in the machine, not in this
change. KLU gave every ota_cm settling time within 0.01 ns at tt with 19%
less CPU (a six-copy form of the deck); it is not used until it is shown at
every corner.

### Output balance
outp had 27.75 fF to fixed nets against outn's 30.19 fF (to vdd 4.15 against
10.28 fF), so a differential swing coupled into the common mode. The supply
trunks moved to the cell's edges, cn's trunk is mirrored with cp's, each
output's track in rows C and G lies beside its own half's track, and a
strip on fixed nets beside outp makes up the rest. On the redrawn cell
outp and outn see 24.53 and 24.44 fF to fixed nets, 3.68 and 3.77 fF to vdd,
10.40 and 10.57 fF to vss (the extraction of make extract); ap/an, sp/sn
and their coupling to avg are unchanged.

## Fifth landing: CI time (R28)

The .ci/run of 6def9d3 did not end inside CI's 120 minutes on a two-core
machine: the review's .ci/run of 1a2b04e took 284.9 core-minutes, which two
cores cannot finish in 120. On this machine (8 cores) every ngspice run
takes two to three times what the review's run implies, so the figures below
compare decks side by side, or against the same corner of the partial
.ci/run of fbe545d (the same circuit), never across machines.

### Where the time goes
`rusage all` after each run (tt decks run directly in ngspice with
signoff's start-up file): device evaluation ("load time") is 70 to 80% of
every transient, the matrix factorisation 9 to 14% (SPARSE), the solve 4%.
So a run's cost is its device count times its Newton iterations, and the
iterations follow the time points that the clock edges and the local
truncation error set, not the largest step alone:
- ota_ac_tran (24 clocks): 23932 time points and 84296 iterations with
  reltol 1e-4, 11858 and 43802 with the default;
- ota_cm_tran (46 clocks, one pair): 19501 accepted of 23085 time points,
  80070 iterations, 111 s;
- the ring-down at ss_hot (117 clocks): 23008 accepted, 109259 iterations,
  factorisation 57 s of 293 s with SPARSE, 32 s of 237 s with KLU.

### What changed, and what each change moved
Each change was run at the four corners (`signoff sim` into a folder of its
own), its figures against the same corner of the partial .ci/run of fbe545d:
- ota_ac_tran: the default reltol (was 1e-4) and a 0.5 ns largest step
  (was 0.1 ns): vocm_v moved by 0.11 mV at most (ff_hot), cm_sense_err_mv by
  0.11 mV (4.4% of 2.5 mV, a stretch figure with a 10 mV limit), vocm_drift_mv
  by 0.012 mV. Side by side at tt: 144 s of CPU with reltol 1e-4 against
  80 s with the default (both at 0.5 ns); the larger step alone saved 23%.
- ota_settle.cir (also model_q's block run): the default reltol (was 1e-4)
  and a 0.2 ns largest step (was 0.05 ns): each settling time moved by
  0.015 ns at most (0.04%), model_q's settling residues by 1%. Side by side
  at tt: 62 s of CPU against 99 s for the 0.2 ns step alone; that step
  alone saved 30%.
- startup.sp: a 1 ns largest step (was 0.5 ns): t_ready_us unchanged at the
  four corners (2.938, 3.564, 3.313 and 3.813 us at ss_cold, ss_hot, tt and
  ff_hot), the end errors within 0.5 mV of the 10 mV band; 10% less CPU.
- the ring-down: a 1 ns largest step (was 0.5 ns) moved f0 by 0.004% and Q
  by 0.031% at most, after trim f0_err_pct by 0.003 and q_err_pct by 0.015
  points (tt, ss_hot); KLU then gave f0 within 0.001% and Q within 0.012% of
  the 1 ns SPARSE run at each corner, with 19% less CPU.
- The mid-code ring-down, which serves the pick, the function rows and
  model_q, is 48 samples long (was 96); the trimmed ring-down of rows 4 and 5
  stays 96 samples (12 us). Fitting the first 48 samples of every 96-sample
  record of the partial run (four corners, 12 MHz at three, six samples, 36
  records) gave f0 within 0.016% and Q within 0.10% of the whole record's
  fit (sample 3, mid codes). The short record ends 48 clocks earlier, so a
  mid-code ring-down costs about 60% of a whole one.

### Tried and not used
- KLU in ota_cm_tran: identical figures at tt and ff_hot, but at ss_cold a
  settling time moved by 0.68 ns (20.56 to 21.24 ns, 3.3%), and the CPU fell
  by 5% only.
- A 1 ns largest step in ota_cm_tran (was 0.5 ns): settling times 0.3 to
  0.4 ns shorter, no CPU saved (the edges set the steps), and at ss_cold the
  -0.3 V run failed its drift check (-0.201 mV a clock).
- The trapezoidal rule in ota_cm_tran: 106 s against 111 s at tt.
- The three levels of ota_cm as three pairs in one deck, sharing one clock
  generator: 341 s against 3 x 111 s; the iterations are the same and the
  factorisation grows faster than the circuit.
- ota_cm keeps its twelve clocks before the first pulse: the refresh's
  start-up drift is still 0.15 to 0.25 mV a clock at clock 10, above the
  0.125 mV a clock that the bench's drift check allows.

### korq_clkgen played back in the OTA benches
In ota_cm_tran the clock generator was about three fifths of a run: the
same deck at tt with its refresh phases from ideal 0.3 ns pulses took 39 s
and 31269 iterations against 111 s and 80070. ota_cm and ota_ac now run
their deck with korq_clkgen and the OTAs, undisturbed, for a few clocks
(ota_cm 3.5, ota_ac_tran 5.5, rst released at 2), and then drive the runs
that are judged from voltage sources that play back each refresh phase as
captured and repeat its last period (korq.replay, deckrun.replayed_clocks).
Each phase is a piecewise-linear copy whose straight pieces pass within
2 mV of every simulated point (46 to 64 points a period at tt), so the
edges keep their shape and timing with the block's own loads; a capture
whose last two periods put an edge more than 50 ps apart is refused (the
simulator's own clock-to-clock scatter of the generator's edges at a 0.5 ns
largest step reads up to 30 ps at ss_hot). tests/test_replay.py holds the
copy, its edges and the refusals.
- ota_cm at tt, the rest run side by side in ngspice: 49 s and 74511
  iterations against 111 s and 80070; the copy costs its breakpoints, so
  the iterations stay and the matrix shrinks. A capture costs about 8 s.
- ota_cm against the same corner of the .ci/run of 92464fa (`signoff sim`,
  four corners): the row's worst figure 21.19 to 21.18 ns (tt), 31.75 to
  31.67 ns (ss_hot), 24.00 to 23.41 ns (ss_cold), 23.25 ns unchanged
  (ff_hot); single windows moved by 0.3 ns at most at tt, ss_hot and ff_hot
  and by up to 0.71 ns at ss_cold. The drift each window carries in (the
  clock ahead against the one before it) reads as before at tt but differs
  at ss_cold by up to 0.1 mV a clock (0.102 to -0.006 mV in OTA2's
  position 9 at +0.3 V a side): with the generator running, each clock's
  edges move by some ten picoseconds against the clock ahead, and an edge
  20 ps late on a common-mode slope of about 50 mV/ns is 1 mV at the share
  instant, the tolerance itself; the played-back clocks repeat exactly, so
  the reference and the window see the same edges. cm_pm is unchanged (an
  AC run); cm_overshoot_pct 0.27 to 0.09% at tt (0.2 mV of a 120 mV peak).
- ota_ac against the same corners: vocm_v within 0.06 mV, cm_sense_err_mv
  within 0.057 mV, vocm_drift_mv within 0.013 mV.
- In a mismatch sample the judged runs, which no longer hold the
  generator, draw the OTAs' mismatch anew: the kit draws an instance's
  mismatch in the order the deck expands, so sample 1's OTA1 rests at
  895.5 mV where it rested at 911.6 mV. Its figures move as a new draw's
  do: the worst of tt samples 1 and 2 read 22.39 and 20.95 ns against
  21.40 and 20.94 ns (signoff sim, tt with 2 samples).
- With the new draws, make cm-mismatch (ss_hot, 16 samples) stopped three
  samples (3, 9 and 13) on the first time step of one level run each
  ("timestep too small" at 1 ps, on a bias node). The deck's operating-point
  aids reach the OTA through chokes: a first step that Newton misses once is
  cut eightfold, and at 1e6 H the chokes' L/dt (1e18 at 1 ps, 1e27 where the
  runs stopped) loses their branch equations to rounding, so the run cannot
  recover. Any small change to the solver's path let those three through
  (noopiter, rshunt, cshunt, gmin steps), so the chokes are now 1 kH, which
  is still open over the run (a 0.1 V disturbance for 20 ns moves a choke's
  current by 2 pA): the three runs pass, and at the four corners every
  settling time is within 0.01 ns of the 1e6 H runs and every peak within
  0.1 mV (signoff sim, replayed clocks both).
- tt sample 12 of the new draws then stopped the bench at its first
  disturbance: the refresh's start-up drift was 0.128 mV a clock at clock
  12, over the 0.125 mV that the tail allowance takes (the drift falls by
  about 15% a clock: 0.385, 0.329, ... 0.149, 0.128 mV from clock 4 to 12).
  The first disturbance now comes at clock 14, in runs of 48 clocks (was 12
  and 46): over the four corners and the 16 tt samples (signoff sim, these
  replayed clocks, 1 kH chokes) the largest drift into a window reads
  0.093 mV a clock, row 3 21.19 ns at tt, 31.68 at ss_hot, 23.40 at ss_cold,
  23.26 at ff_hot and 17.32 to 22.98 ns over the samples, cm_pm at least
  65.73 deg.
- make cm-mismatch on this bench (doc/ota_cm_mismatch_ss_hot.md, at
  e80c420): all 17 runs whole, row 3 30.32 to 32.62 ns at ss_hot over the
  16 samples (aim 32, floor 36, limit 40), 31.68 ns at the corner, cm_pm
  65.85 to 68.79 deg, every disturbance 111.5 mV or more.
- What a played-back phase leaves out is the generator's output resistance,
  through which the OTAs' switch charge would kick the phase lines. In the
  deck with korq_clkgen running (tt, +0.3 V a side, 15 clocks), r1, r1b, r2
  and r2b in the clocks of the first two disturbances differ from the clock
  ahead by under 2 mV away from their edges, and on the edges by up to
  0.22 V, an edge about 15 ps early or late on a 10 V/ns slope (two
  undisturbed clocks agree to 0.3 mV). Whether those 15 ps are the switches'
  gate charge moving with their channels' voltages or the simulator's steps
  was not separated; against the 1 mV tolerance and the 20 to 32 ns being
  judged, neither is worth a running generator.
- Tried and not used in the ring-down: the whole filter with its twelve
  phases played back from a capture of 25.6 clocks took 236 s and 178450
  iterations at tt against 130 s and 74518 with korq_clkgen running (the
  mid codes, 75 clocks): twelve copies' breakpoints cost more than the
  generator's edges. The ring-down keeps the clock generator running.
- Not adopted yet: a 2 ns largest step in the ring-down. Side by side at tt
  (the mid-code deck of the .ci/run of 92464fa, run directly in ngspice) it
  moved f0 by 0.00004% and Q by 0.005% with 17% fewer iterations (62010
  against 74518); the method gear took 51% more. It was not run at the
  other corners, which a change of the ring-down's step needs.

### The whole run on this state (open)
The .ci/run of 488e86b on a clean clone with ../shared beside it (this
machine, 8 cores) ended green in 3366 s with 428.7 core-minutes: over the
30 minutes and 150 core-minutes aimed at. Summed over each bench's run
folders (their file times, the runs sharing 8 cores): ota_cm 181.1
core-minutes (20 runs), filter_trim 103.1 (14), ota_ac 45.7 (20, and the
two faults' 8 more), model_q 39.1 (10), ota_settle 22.2 (20), startup 19.4
(4), the rest under 4. The same sums in the .ci/run of fbe545d, which shared
the cores with other records and so ran slower throughout: ota_cm 244.1,
filter_trim 243.8, ota_ac 142.1, model_q 135.1, ota_settle 91.3, startup
38.7. ota_cm's deck did not change, so its 26% is the machine's load; the
others fell by 58 to 76%. ota_cm is now 43% of the run: its three level
runs of 46 clocks each, twelve of them before the first pulse, at every
corner and sample. What is left to try: the three levels in one run with
one start (the differential moved by a charge step between levels), and a
lighter start for its refresh.

The .ci/run of fb270fa on a clean clone with ../shared beside it, with the
OTA benches' clocks played back (above), the reset synchronised (R30), the
trim from the shipped model (R24) and the fit's new gate (R25), ended green
in 2404 s with 302.5 core-minutes, both configurations SIGNOFF PASS. Its
run folders sum to filter_trim 93.5 core-minutes (14 runs), ota_cm 86.9
(20), model_q 38.5 (10), ota_ac 31.0 (20, and the faults' 8 more), ota_settle
18.4 (20), startup 18.1 (4), the rest under 4. ota_cm fell by 52% and ota_ac
by 32%. What is left is mostly whole-resonator ring-downs: 14 filter_trim
runs of two ring-downs (75 and 125 clocks) and 10 model_q runs of one (75),
about 130 core-minutes, with the OTA benches' 20 runs each at every corner
and sample. 150 core-minutes cannot hold those at the locked corners and
samples with the clock generator running in every ring-down; the next
levers are the ring-down's 2 ns step (tried at tt only, above) and a
shorter start before release.

## Fifth landing: the ring-down's amplitude and bottom-plate sampling

### The ring-down below its planned amplitude (R26)
Failure: filter_trim's input step was fixed at 0.9 V, sized once at tt, so
ss_cold rang to 0.310 V peak (24% low) and tt sample 2 to 0.381 V (partial
.ci/run of fbe545d). Cause at ss_cold: the ring does not start from zero.
During reset V1 reads 35 to 55 mV and V2 47 to 62 mV differential there
(3 mV at tt), and the first sample after release reads 54 mV (3 mV at tt),
so the ring is the step's response plus that state's: the fit's amplitude
is 0.362 V against 0.456 V at tt, its phase 8 degrees off, and a ring-down
at a quarter of the step peaks at 0.054 V, not 0.078 V (make linearity at
2392af4, ss_cold). That state is the reset's (R22: the common-mode loop is
open during the forced refresh and its current error flows through the
common-mode tie on voutn alone). Fix here: the mid codes' step is 0.92 V
(0.9 V gave 0.3913 V at tt), every trimmed ring-down's step is sized from
the peak of the ring-down before it (peak linear in step), every ring-down
prints its step and peak, and the stretch rows r26_peak and r26_peak_model
hold each peak to 0.4 V +- 5%.

### Bottom-plate sampling shown by figures (R31)
clkgen's delay_phi1_ns and delay_phi2_ns (phiXd's fall behind phiX's) now
carry stretch rows at the plan's value (0.5 to 1.5 ns about its 1 ns): 0.91
to 1.34 ns over the four corners (partial .ci/run of fbe545d). make
linearity rings the mid codes down at a quarter of the step and at the
whole step: f0 moves by 0.048% at most and Q by 0.32% at most between about
0.1 and 0.4 V peak (doc/ringdown_linearity.md, at 2392af4); at ss_cold the
small ring-down peaks at 0.054 V for the reason above.

### ota_cm at ss_hot with 16 mismatch samples, again
make cm-mismatch at 2d8520a (doc/ota_cm_mismatch_ss_hot.md): the nominal
run and 15 samples ran whole and read 30.7 to 32.48 ns (sample 10; aim
32 ns, floor 36 ns, limit 40 ns) and cm_pm 65.85 to 68.79 deg. In sample 4
the +0.3 V a side run stopped at 5.219 us, on the leading edge of the 15th
disturbance pulse (timestep too small, ngspice naming node rst, the clock
generator's input held low through 1 kohm); that sample's other two runs
read 27.41 ns at most. Not yet mended: the record is outside CI, and CI's
ota_cm runs (four corners, 16 samples at tt) all end.

## Fifth landing: the reset keeps the common-mode loop closed

"Run" below means `signoff sim signoff/korq.toml BENCH --corner CORNER
--samples 0` on 2026-12-25 on the extracted OTA, with the design as it
stood at that step. "Mid-code run" means a one-off command bench, not kept,
that made only filter_trim's first ring-down (benches/ringdown.py at q = 8,
f = 4, korq_ctrl co-simulated) with korq_ctrl's two counts edited, through
`signoff sim` at ss_cold, --samples 0, and printed the bench's reset
figures and both OTAs' common mode at every end of phi2.

### The forced refresh ends before release (R22)
Failure (Korq design review, R22): with rst forcing both refresh phases,
avg sits at vcmh, x = x_ref by construction and the common-mode loop is
open; its current error flows through the mid-rail ties into vcmr, and Cc
charges to the wrong voltage. The review's filter_trim at ss_cold read
release_cm_err_mv 72 mV (row r4_release_cm, limit 30) and cm_sample_err_mv
46 mV (row r16_cm_sample, limit 10).

Change: korq_top has a second reset pin, rcm. rcm drives the clock
generator's forcing input (r1 = phi1 or rcm, r2 = phi2 or rcm) and the two
40 um ties of the outputs to vcmr; rst keeps the differential shorts and
the summing-node clamps. korq_ctrl drives both: in reset both are high;
cal_start raises both, rcm falls after FORCE_CLOCKS and rst after
RESET_CLOCKS. Between the two the outputs are shorted together, the
summing nodes held at vcmi, and the loop is closed and holds the common
mode while the refresh removes what the forced state left on Cc.

What each attempt leaves, read from the mid-code runs: with c_f the final
common mode less vcm (mean of the last 16 ends of phi2), e_f the common
mode less its final value at the first end of phi2 after rcm falls, r the
ratio of successive (common mode - final) in the clocks after it, and N the
clocks from rcm's fall to rst's,
  release_cm_err ~ c_f + e_f r^(N - 1)
  cm_sample_err  ~ e_f r^(N + 3)
(the release figure is taken at the first end of phi2 after release, N - 1
ends after the first; the sampling figure's worst is its first instant, 4
clocks later). At ss_cold, OTA1: c_f = 14.9 mV, e_f = 56.9 - 14.9 = 42.0
mV, r = 35.9 / 42.0 = 0.855 (14.5% a clock; the architecture's "Share
opening and reset" counted 9%). e_f is what two forced clocks add to a
state still 30 mV above final from the operating point's forced state:
they took the common mode from 45 to 57 mV above vcm, towards the 105 mV
that the forced operating point holds.

1. FORCE_CLOCKS 2, RESET_CLOCKS 8 (N = 6; the sequence before release no
   longer than before). Mid-code run, ss_cold: release_cm_err_mv 34.0,
   cm_sample_err_mv 10.45, reset_sum_err_mv 0.18. Expression: 14.9 + 42.0
   x 0.855^5 = 34.0; 42.0 x 0.855^9 = 10.4. Missed, both.
2. FORCE_CLOCKS 2, RESET_CLOCKS 24 (N = 22). Mid-code run, ss_cold: 16.26
   and 0.90 mV (14.9 + 42.0 x 0.855^21 = 15.5; 42.0 x 0.855^25 = 0.86).
   Met, for 16 clocks more in every ring-down.
3. FORCE_CLOCKS 2, RESET_CLOCKS 14 (N = 12). Kept: the expressions give
   14.9 + 42.0 x 0.855^11 = 22.2 mV and 42.0 x 0.855^15 = 4.2 mV at
   ss_cold; N = 8 would leave 28.9 and 7.3 mV, too little for the mismatch
   samples. filter_trim runs (both fclk points; the figures are the worst
   of each run's ring-downs):

   | corner | release_cm_err_mv | cm_sample_err_mv | reset_sum_err_mv | f0_err_pct | q_err_pct |
   |---|---|---|---|---|---|
   | tt | 18.65 | 1.70 | 0.11 | +0.59 | -1.36 |
   | ss_cold | 22.22 | 4.06 | 0.22 | +0.06 | -0.52 |
   | ss_hot | 13.14 | 1.26 | 0.35 | -0.00 | -1.16 |
   | ff_hot | 18.51 | 1.62 | 0.18 | -0.08 | +1.10 |

   At 12 MHz (the same runs): release 17.78, 21.64, 12.09 and 17.59 mV,
   sampling 1.52, 4.72, 1.17 and 1.43 mV, q_err_pct -1.37, -0.43, -1.27
   and +1.07. The ff_hot run stopped at its 8 MHz point on the bench's
   20-minute limit, on a machine at a load of 9 to 10 on 8 cores (its
   first ring-down took 519 s of CPU); its 12 MHz point finished, and its
   8 MHz figures come from the same bench run through a one-off
   configuration with a 45-minute limit.
   At tt, ss_hot and ff_hot the forced state sits within 4 mV of the final
   common mode, and the common mode steps up by 9 to 14 mV when rcm falls,
   which the refresh then carries to the final value (e_f 33.7 - 15.5 =
   18.1 mV at tt, r about 0.86). This is consistent with the loop's own
   balance offset, hidden while x = x_ref is forced, appearing once x is
   free, while Cc still holds the forced state's charge.

Cost: the sequence before release grows from 19.5 to 25.5 clocks of the
ring-down's co-simulation (rst_n, synchroniser, seven bits, cal_start, then
14 clocks of rst against 8), and a ring-down from 117 to 123 simulated
clocks, about 5% more time in every ring-down (filter_trim and model_q).
Each closed clock fewer multiplies the transient part by 1/0.855 at
ss_cold: N = 10 would read about 25.3 and 5.7 mV there.

Start-up is unchanged in kind: the power-up run holds rst and rcm low, and
the reference run holds both for its first 1 us. Runs of startup:
t_ready_us 3.313 (tt), 2.938 (ss_cold), 3.564 (ss_hot), 3.813 (ff_hot); a
run of startup at ff_hot on the commit before this landing (a copy of it,
with the same extracted OTA) read 3.813 us too.

korq_ctrl: ctrl_bench's reference model checks rcm at every clock (it
failed 46 checks with FORCE_CLOCKS 3 in a copy), ctrl_reset counts rcm
among the outputs, and the planted fault (rst held 15 clocks against 14)
still fails ctrl_bench (tests/test_ctrl_benches.py). benches/ctrl_flow.py
as `make ctrl-flow` runs it: setup slack 96.19 ns slow, 98.65
ns fast, hold slack 0.360 ns slow, 0.164 ns fast, no DRC or antenna
violation, 108 cells (96 before), 3468 um2 core.

Open: release_cm_err_mv is now mostly the final common mode's own offset
from vcm (c_f 14.9 mV at ss_cold, 15.5 at tt), which no reset sequence
moves; the refresh's steady state and vcmr would have to move it.

### The crossings on the redrawn OTA (R35)
make crossings at 625a603 (doc/crossings_table.md) ran whole inside
signoff's limits with the lighter decks of this landing and ended SIGNOFF
PASS: row 3 reads 16.58 to 27.05 ns over the five crossings (27.05 ns at
fast devices, 1.7 V, 125 C; slow devices with low passives, 46.43 ns on the
schematic OTA of 333050c, now within that range), cm_pm 67.57 deg at worst,
gain 63.03 dB, differential settling 38.53 ns, vocm 0.866 to 0.970 V, and
after trim f0 -0.06 to +0.59% and Q -1.26 to +1.18%. That commit precedes
the reset's change (rcm), which the OTA rows do not see.

## Sixth landing: the model's capacitor mismatch, the fit's gate, korq_ctrl's inputs

### Capacitor mismatch in the model (R23)
The model draws capacitor mismatch in korq.mismatch. Each unit capacitor of
each side is its own draw, as the kit's MIM model draws it: C = C0 (1 +
sw_mm_cmim g / (w + dw)) for a square unit of side w, with g a standard
normal draw. sw_mm_cmim = 4.7e-3 um comes from the sky130A kit's ngspice
models (SkyWater sky130 model library, global parameters, "Matching
constants", "MIM capacitor Ca CBCM data"), and dw = sw_cap_mim_dw = 0.15 um
is its value at the nominal capacitor corner. A unit's sigma is 0.094% at
4.85 um (Cin, Ca, Cb, CI1), 0.121% at 3.72 um (CI2) and 0.216% at 2.03 um
(Cq). The unit counts are those that scripts/gen_caps.py types out, and a
test holds them to the netlists. The p and n sides are drawn apart, from
numpy's default generator with an explicit seed.

The differential circuit takes the mean of its two sides' coefficients q
and ab. Swapping the sides maps the circuit onto itself and only flips the
sign of the differential mode, so the differential pole is a symmetric
function of the two sides that equals one side's pole when both are alike:
to first order in the mismatch it is the mean. capacitors.arrays, the mean
of the sides' capacitors, is the same to first order: over 10,000 drawn
parts the two differ by at most 1.6e-5% in f0 and 1.8e-5% in Q.

A part goes through the trim as a test program takes it: its pole is
measured at the mid codes (8, 4), trim.pick_codes picks its codes with steps
that do not know its draw (the nominal unit counts, or the model with every
unit at C0), and its f0 and Q are then taken at those codes with its own
draw. Figures from make cap-mismatch at 0ba520b (doc/model_mismatch.md,
regenerated at 16a3240 from the same samples): 10,000 parts, seed 1, ideal
OTAs, no parasitics.

| Figure (sigma) | Model | 200 ngspice mismatch samples at tt (95% interval) | Samples / model |
|---|---|---|---|
| f0 at (8, 4) | 0.0124% (61.5 Hz) | 0.0125% (0.0114 to 0.0139) | 1.013 |
| Q at (8, 4) | 0.0287% | 0.0290% (0.0264 to 0.0322) | 1.010 |
| Cq / CI1 of a side | 0.0390% | 0.0397%, 400 sides | 1.019 |
| Ca Cb / (CI1 CI2) of a side | 0.0345% | 0.0351%, 400 sides | 1.018 |
| a 2.03 um unit | 0.2156% | 0.2129%, 16000 units (0.2106 to 0.2153) | 0.987 |
| a 3.72 um unit | 0.1214% | 0.1213%, 32800 units | 0.999 |
| a 4.85 um unit | 0.0940% | 0.0944%, 62400 units | 1.005 |

Untrimmed, f0 spans 496.98 to 497.43 kHz and Q 5.1054 to 5.1161 over the
10,000 parts. The trim brings all 10,000 inside rows 4 and 5 with either
kind of steps, and none is out of range. With the nominal steps, f0 ends
-0.62 to +0.65% from 500 kHz and Q -0.84 to -0.62% from 5: the code step's
error, not the mismatch's. With ideal OTAs the nominal part sits at 497.20
kHz, between f codes 3 and 4, and the mismatch only decides which of the two
the pick takes: (9, 3) for 4432 parts and (9, 4) for 5568.

The kit's mismatch samples carry MIM mismatch: a sample's header sets
MC_MM_SWITCH = 1 and its own seed, and sky130_fd_pr__cap_mim_m3_1 draws its
AGAUSS term once for each instance. The cap_samples bench
(records/korq_records.toml) lists every capacitor of korq_top as a sample
draws it, with no analysis, in about 3 s a sample; its tt run without
samples lists every unit at the model's C0 to the listing's six digits. The
2.03 um unit reads 1.3% low (2.3 standard errors), the only one of the seven
rows whose interval misses the model. The correlation of the p and n sides'
Cq / CI1 over the samples is -0.079 (the 95% band for independent sides is
+-0.139).

Left out of the record: the OTAs are ideal and the parasitics zero (both
shift every part alike to first order, and the trim takes that shift); the
measurement is exact; the kit's process terms of the MIM (sw_cap_mim_ca,
sw_cap_mim_dw) vary only under MC_PR_SWITCH, which the samples leave off,
and they are corners, not mismatch. dw does not cancel in Cq / CI1, because
Cq's 2.03 um unit has more edge for its area than CI1's 4.85 um unit: at the
high capacitor corner (dw = 0.245 um) the model's nominal Q at the mid codes
falls by 5.1% and f0 by 0.64%, about 180 and 50 times the mismatch sigma.

The 10,000 parts take 42 to 44 s of one core; make cap-mismatch took 6 min
24 s on 2 cores, almost all of it the 200 listings. tests/test_mismatch.py
checks a ratio of units against its closed form (4000 draws, +-15% on the
variance) and a part's q against the closed form for two averaged sides
(2000 parts): a variance off by a factor of 2 either way lies at least 11
standard errors outside the tolerance. The same file tests the sides'
independence, the seeds, the first-order form, a nominal part's pick (9, 4)
and an out-of-range part.

### The fit took a clipped ring-down (R25)
Failure: the fit's gate was rms residual <= 1% of the fitted amplitude A. A
96-sample ring (500 kHz, Q 5, 8 MHz, 0.4 V peak) clipped at 0.36 V was taken
with Q 5.138 (+2.8%, about one Q step) and rms 0.89% of A, while white noise
of 1% of A was refused in 6 of seeds 0 to 19 with Q scattering 0.65%.
Cause: one rms cannot tell the two apart. White noise sigma leaves
rms = sigma sqrt((n - 5)/n) = 0.974 sigma at n = 96, on the 1% gate; a clip
that takes delta off one sample leaves rms = (delta/A) sqrt((1 - h)/n) of A,
h that sample's leverage: delta = 10% of A, n = 96, h = 0.24 gives 0.89%.
Fix (model/korq/fit.py): a noise floor from the residual's sample-to-sample
differences, sigma^ = median|r[k+1] - r[k]| / (0.6745 sqrt 2). White noise
gives sigma^ = sigma; a clip spoils only the differences at its one or two
clipped samples, which the median skips, and the part the fit spreads over
the record is smooth: near fclk/16 it changes by 2 sin(pi/16) = 0.39 of
itself a sample. So rms/sigma^ is about 1 for noise (sd 0.11 at 96 samples,
0.15 at 48) and 5.9 or more for a 5% or 10% clip at any phase. The fit is
refused if rms(r) > A max(0.2%, 2 sigma^/A), if max|r| > A max(1.2%,
5.5 sigma^/A), or if Q's standard error with sigma^ as the sample noise
exceeds 1.5% of Q (half a Q step, 3.03%). The allowances sit between the
project's transistor ring-downs (at most 0.10% rms and 0.61% at a sample at
0.1 V peak, 0.026% and 0.14% at 0.4 V) and a 5% clip of 0.4 V (at least
0.36% and 2.47%, every phase, 48 and 96 samples).
Figures (tests/test_fit.py and scans with fixed seeds at f58742b): clips of
5% and 10% of 0.4 V refused at 48 and 96 samples at all 360 phases tried;
every clip of 2.25% or more refused, the largest Q shift of a clip taken
0.67% (96 samples) and 0.71% (48). 1% white noise: seeds 0 to 19 all taken
at both lengths, Q sd 0.65% (96) and 0.88% (48), each Q within 2.1 of its
own standard error; over seeds 0 to 2999, 1 refused at 96 samples and 14 at
48. 2% noise is refused as too noisy in 14 of 20 seeds (96) and 17 of 20
(48), 3% in all. filter_trim at tt (signoff sim signoff/korq.toml
filter_trim --corner tt --samples 0, at f58742b; figures as before the
change): the mid-code record (48 samples) leaves 1/100 of the rms
allowance, 1/272 of the sample allowance and 1/1333 of the Q error allowed;
the trimmed record (96) 1/70, 1/195 and 1/1609; at 12 MHz 1/157 and 1/99 of
the rms allowance. ringdown_linearity at tt (signoff sim
records/korq_records.toml ringdown_linearity --corner tt --samples 0): the
0.1 V record 1/20 and 1/41. The other corners' records were not fitted
offline; the .ci/run fits them all with this gate.
Open: a clip under 1% noise is mostly taken: its misfit at the clipped
sample is 3.5 (5% clip) to 7 (10%) noise floors against 5.5. 5% clip: 19 of
20 seeds taken at 96 samples (Q +0.83 to +2.72%), 20 of 20 at 48; 10% clip:
3 of 20 (Q +2.86 to +3.15%) and 4 of 20. Listed as expected failures in
tests/test_fit.py. The benches' ring-downs carry no noise (floors 0.0004 to
0.018% of A), so a clip there meets the allowances alone.

### korq_ctrl's input synchronisers (R30)
Failure (design review, R30): korq_ctrl had no synchroniser. sen fed the
load of the seven q/f flops and the shift register, and cal_start fed busy,
rst, rcm and count. The datasheet allowed changes from 0 to 25 ns after the
rising edge, but ctrl_bench, ctrl_reset and the co-simulation changed the
inputs at the falling edge, so that window was never benched. A host not
timed to clk could also load some trim bits and not others.

Change: cal_start, sen and sdi each pass a two-flop synchroniser (in_meta,
in_sync), reset with the logic. The pin reaches one flop and nothing else,
and the logic reads only the second. If E0 is the rising edge that takes a
change, the logic acts on E0 + 2: rst, rcm and busy rise on E0 + 2 (on E0
before), rcm falls on E0 + 4, rst on E0 + 16 and busy on E0 + 112; the
lengths are unchanged. sen and sdi pass equal chains, so a host at clk's
rate loads the same bits, two clocks later, and q and f change together at
any phase. The port still shifts one bit a clock (the trim register is
loaded on clk while sen is high), so a host on a clock of its own cannot
load it bit by bit; that would need a shift strobe, which the architecture
does not have. rst_n keeps its own synchroniser.

Benches: ctrl_bench changes every input, rst_n too, on a rising edge itself
(from the edge's event and from a delay), within 1 ns after it or before the
next, and anywhere between: fixed phases in the directed part, a new offset
for each change in the random part (fixed seed). The model takes each input
at each rising edge and acts on it two edges later; for a change on the
edge itself, a race in Icarus, it reads which edge took it from the design's
first flop. Run: 0 failures in 43,324 checks; changes on an edge (sen, sdi,
cal_start, rst_n) 205, 779, 55, 10, taken by that edge 94, 273, 20, 2 and by
the next 106, 497, 31, 5. Copies with the second flop left out and with sdi
one flop short failed 1193 and 13648 checks (tests/test_ctrl_benches.py).
The planted fault (rst held 15 clocks) fails 53. ctrl_reset changes its
inputs at such offsets. The co-simulation keeps changing its inputs at
falling edges, so that a ring-down knows its release time.

Flow: the SDC times cal_start, sen and sdi for a change from 5 ns after a
rising edge to 5 ns before the next; rst_n keeps 0 to 25 ns. make ctrl-flow
(8dc8d08): setup slack 4.72 ns slow, 4.81 ns fast (the window's paths), hold
slack 0.362 and 0.147 ns, no DRC marker or antenna violation, 110 cells
(108), 4144 um2 core (3468).

Cost in the ring-downs: rst rises on rising edge 13 and falls on 27 (11 and
25 before), 27.5 clocks before release against 25.5, a ring-down of 125
simulated clocks against 123. filter_trim at ss_cold (signoff sim, 3cc2ea6):
release_cm_err_mv 21.24 (22.19 in the .ci/run of 488e86b), cm_sample_err_mv
3.58 (4.09), reset_sum_err_mv 0.14, f0_err_pct +0.061, q_err_pct -0.546,
every row met.

### Row 7 where the model's terms matter (R27)
Failure: at 10 uA into ibias the ideal capacitor-ratio model (infinite gain,
settled OTAs) is within +0.51% (ss_cold), +1.13% (ss_hot) and +0.69% (tt) of
the ring-down's Q, so row 7 passes whether or not the model's finite-gain
and settling terms are right. model_q now prints q_ideal_err_pct and
f0_ideal_err_pct beside q_model_err_pct (printed, no row; no simulation
added). model_q at tt at 4b2e11a: ring-down Q 5.0767, model 5.0781
(+0.029%), ideal 5.1105 (+0.67%).

Analysis. The model's first-order terms, its derivatives at tt's mid-code
capacitors (Q = 5.11, w0T = 2 pi f0 / fclk = 0.3905):

    Q_model / Q_ideal - 1 = -(Q / w0T) (0.768 / A1 + 0.314 / A2) + 1.39 e1 + 1.47 e2

with A each OTA's DC gain and e its settling residue; 0.768 is close to
(Cin + Ca)/CI1 = 0.772, the loss a clock of a finite-gain integrator, and
0.314 is Cb/CI2 = 0.275 with the node parasitic. The gain term is 14.2/A,
0.64% at tt's 66.93 dB; the ideal is off by more than 3% when A < 472
(53.5 dB) or when e1 + e2 exceeds about 2%. model_q's own block decks
(model_q_ota.cir, ota_settle.cir) run at tt with the bias line changed:
gain and residues 63.97 dB, 0.159/0.153 at 2 uA; 64.84, 0.047/0.044 at
2.5 uA; 65.43, 0.0187/0.0170 at 3 uA; 66.26, 3.4e-3/2.9e-3 at 4 uA; 66.76,
7.0e-4/5.6e-4 at 5 uA; 66.93, 1.4e-6/8.5e-7 at 10 uA; 54.21 dB at 30 uA,
47.66 at 40, 43.89 at 50, 41.95 at 60 (residues under 8e-4). A 12 MHz clock
leaves 2.8e-4 and 1.9e-4 at 10 uA (+0.07% on Q); 1.6 and 1.5 V give 64.52
and 61.27 dB: neither reaches 3%. Chosen: 35 uA (gain 50.6 dB, ideal
predicted +4.2%) and 3 uA (residues 1.9% and 1.7%, model over ideal
predicted +4.5%).

make model-terms at eb99a0f (doc/model_terms.md; 21 minutes on 3 cores), Q
errors of the ideal and of the model against the ring-down:
- 10 uA: ideal +0.56 to +1.21%, model +0.007 to +0.33% over the corners.
- 35 uA: tt +7.40 / +3.09%, ss_cold +5.41 / +1.08%, ss_hot +24.8 / +11.75%,
  ff_hot +17.3 / +8.00%.
- 3 uA: tt +1.28 / +5.87%, ss_cold +0.77 / +5.65%, ss_hot +2.97 / +18.2%,
  ff_hot +1.90 / +6.84%.
- vbnc fault (tests/faults/vbnc_diode_length.patch on a copy), tt: +4.37 /
  +0.11%.

The finite-gain term is right where the OTA is linear over the swing: with
the vbnc fault the gain is 50.44 dB at the operating point and 49.96 dB at
0.4 V differential output, the ring-down's Q is the same over the first and
last half of its samples (4.896, 4.897), and the model follows it within
0.11% where the ideal is off by 4.37%; the fault moves q_model from 5.0781
to 4.9023 (ring-down 5.0767 to 4.8968), and q_ideal stays 5.1105. At 35 uA
the gain compresses with swing (tt: 50.60, 48.05 and 38.29 dB at 0, 0.2 and
0.4 V differential output; 66.93, 66.73, 65.76 dB at 10 uA) and the
ring-down's Q rises as it decays (4.722 first half, 4.814 last); the model's
small-signal gain carries 55 to 80% of the ideal's error and, at ss_cold
only, lands inside row 7. At 3 uA the ring-down's Q moved from 5.077 to
5.046 and its f0 by -0.33%, while the model, fed the residue of ota_settle's
0.5 V step, predicts +4.5%: the OTA slews (OTA1's residue at tt is 0.48%,
0.76% and 1.87% for 0.15, 0.3 and 0.5 V steps), and a slewing error is not
of the model's form. Open: no run confirms the settling term; a residue
measured at the ring-down's own steps, or a slewing term in the model, is
the next step. Row 7 at 10 uA holds because its residues are 1e-6 to 5e-5.

### The trim pick from a shipped typical model (R24)
filter_trim took its pick's steps from its own run's capacitors
(trim.model_steps(capacitors.arrays(mid.capacitors))), each mismatch sample's
draw included, which a test program does not have. The pick now takes its
steps from model/korq/typical.json, which ships with the IP: korq_top's
capacitor arrays at tt (the fixed part and each trim bit's units, the mean of
the p and n sides, in fF) with ideal OTAs, as the in-run pick had them.
scripts/typical_model.py writes it (make typical-model) from the `show c`
listing of `signoff sim records/korq_records.toml cap_samples --corner tt
--samples 0 --schematic` (the listing alone, a few seconds), at 8dd60b0; the
mid-code ring-down's listing in filter_trim's tt run gives the same arrays,
and the generator refuses a run whose listings disagree. korq.trim.load_model
reads the file and fails on a missing, garbled or incomplete file or on a
model that does not resonate at every code; filter_trim reads it before it
simulates, and `python3 -m korq.trim --model FILE` picks the same way
(without --model the nominal unit counts, as before). A second pick after a
miss still starts from the second ring-down's pole. filter_trim no longer
uses its run's capacitor listing (benches/ringdown.py still reads it, for
model_q).

The codes do not move. The kit's MIM corners scale every unit alike (ss
1.157772 and ff 0.856502 times tt), so the step ratios between codes, all
that the pick uses, equal each corner's own to 1e-13. Only a part's mismatch
draw is unknown to the file. The file is the model's part with every unit at
C0 (korq.mismatch.nominal_side, within 1e-9), so doc/model_mismatch.md's
"model with nominal units" row is this pick on the model: all 10,000 parts
inside rows 4 and 5. Over 200 of the model's parts (seed 1) the file's pick
equals the pick with each part's own arrays in 197 (tests/test_trim.py).

Runs on 2026-12-25 at 0a068c1 (tt, ss_cold, ss_hot) and f5a71ea (ff_hot,
samples; bench, model and file unchanged): `signoff sim signoff/korq.toml
filter_trim --corner C --samples 0` for the four corners (each with the 12
MHz point) and `--corner tt --samples 6`. Every run took two ring-downs (no
second pick). Codes and errors after trim (f0 %, Q %): tt 9,3 +0.5836
-1.345; ss_cold 7,3 +0.06097 -0.5461; ss_hot 7,3 -0.003886 -1.17; ff_hot
10,4 -0.08461 +1.05; tt samples 1 to 6: 9,3 +0.5752 -1.36; 9,3 +0.5976
-1.351; 9,3 +0.5558 -1.306; 9,3 +0.5752 -1.329; 8,4 -0.5818 +1.492; 9,3
+0.5772 -1.372. At 12 MHz: Q -1.355 (tt), -0.4367 (ss_cold), -1.278
(ss_hot), +1.076 (ff_hot). The pick with each run's own listing, from the
same fitted mid-code pole, gives the same codes in all 16 runs. The file's
OTAs are ideal, as the in-run pick's were; the format takes gain and
settling terms, which move the Q step ratios by at most 0.19% at tt.

## Seventh landing: the common-mode loop's margin with OTA2 holding

"Run" below means `signoff sim signoff/korq.toml ota_cm --corner CORNER
--samples 0` on 2026-12-26 on the drawn and extracted OTA of the commit
named. "Trial" means a copy of ota_cm_ac.cir run by hand with signoff's
header and .spiceinit, with one load case and the response at each node of
the loop saved; trials are not benches of the project.

### The common-mode margin read without a break (R37)
Failure: ota_cm_ac.cir took the loop gain as x/(xr - x) with the stimulus on
the replica follower's gate. That ratio is the loop gain only if the
comparison pair answers xr - x alone; near the crossover xr - x is a small
part of the stimulus, so whatever else the stimulus moves at x (the pair's
common-mode answer through ct among it) is read as loop gain. The run at
ae91c56 (tt) read 68.12 deg for OTA2 holding at 145.8 MHz. ota_cm now cuts
the loop in a copy of signoff's korq_ota (korq_ota_loop): at g, the gates
of MGP and MGN across the cut and MD left on g, and at x, MC1's gate across
and the follower left on x. Each cut takes a voltage and a current
injection, T = (Tv Ti - 1)/(Tv + Ti + 2) (korq.loop, tests/test_loop.py on
a two-pole loop with a resistive source and load), every load case on its
own korq_bias. OTA2's holding load gained each branch that korq_top ties to
its pins in phi2: CI2 as korq_capi at the mid code (its three off units
hang from the output to vcmi), Cb's 4 um top-plate switches, the open Ca
gate, reset clamp, output short and vcmr tie, and the wire estimates. The
run at fed24f0 (tt, the OTA as landed): OTA2 holding 52.24 deg at 107.2 MHz
cut at g and 49.66 deg cut at x; the other cases 68.6 to 81.7 deg. Row 3's
margin was missed in the one case with the lightest load.

Cause: the loop's excess phase at the crossover. With OTA2 holding, V2
carries junctions and CI2 into a floating summing node, so the loop
crosses over near 107 MHz (36 to 59 MHz while OTA1 holds). The trial at
tt on the OTA as landed, voltage injected at g, gives each stage's phase at
109.8 MHz: output common mode per volt at g 89.3 deg (an integrator, -0.7
deg beyond it), the average -0.6, the follower avg to x -18.1, x to g
-17.6 deg; 180 - 90.7 - 0.6 - 18.1 - 17.6 = 53.0 deg, against the return
ratio's 52.3. The follower's phase is atan(fc/ff) with ff = gm(MF)/(2 pi
Cx): 18.1 deg at 109.8 MHz puts ff near 0.34 GHz, MF at 10 uA into the
comparison pair's gate (Cx, with 39 fF of extracted wiring and junction).
x to g holds the pole at g, gm(MD) over the gates of MD, MGP and MGN.

Trials (schematic OTA at tt, OTA2 holding, cut at g; 53.2 deg as landed):
followers at 30 uA 66.3 deg; a 10 x 10 um MIM from avg to x across the
follower 62.5 deg (14 x 14 um, 66.6); MD, MGP and MGN at L 0.35 57.7 deg;
the input pair's n-well on vdd instead of its tail 55.0 deg. The follower
is the largest term, and its current costs nothing elsewhere; a capacitor
on avg would move the share opening's balance (XCB).

Attempts:
1. Followers at 40 uA (MF, MR 40/0.5 um in four fingers, their sinks four bias
   units; the cell's rings 5.5 um wider for the followers' deep n-well): runs
   at tt and ss_hot on the redrawn cell read cm_pm 64.10 and 65.53 deg, and row
   3 25.98 and 36.14 ns (21.19 and 31.68 before). The same crossover with less
   excess phase settles more slowly: a loop T = wc/(s (1 + s/p2)) has its
   slower closed-loop pole at (p2/2)(1 - sqrt(1 - 4 wc/p2)), with p2 = wc
   tan(PM): 1.22 wc at 81.7 deg and 1.05 wc at 87.5 deg, OTA2 integrating's
   margins (cut at g, tt) before and after. That is 1.16 times slower; the runs
   read 1.23 (tt) and 1.14 (ss_hot).
2. Kept: followers at 60 uA (MF, MR 60/0.5 um in six fingers, sinks six units),
   MD, MDX, MGP and MGN at L 0.4 (25.55 um), and the common-mode share raised
   to 160 uA (the comparison tail 320 uA with a 68 um pair, the fixed sinks 140
   uA), so that every crossover is about 15% higher. The trial at tt on the
   redrawn cell: at 130.6 MHz the follower takes -7.1 deg (ff near 1.05 GHz)
   and x to g -8.6 deg; the return ratio reads 67.8 deg at 134 MHz cut at g.
   Runs of 0be9c88's design: cm_pm 65.20 deg at tt and 66.50 at ss_hot (OTA2
   holding, cut at x), row 3 23.42 and 32.04 ns; `signoff run
   signoff/korq_ota.toml`: DRC, LVS and the layout fault pass, gain 63.02 dB at
   ss_hot (63.66 before), 59.91 x 121.73 um; ota_settle 43.25 ns at ss_hot
   (43.09 before), filter_idd 2.79 mA (2.51), startup 3.813 us at ff_hot
   (unchanged), ota_ac at ss_cold x 0.231 V (single runs of each bench at that
   corner). The OTA draws 140 uA more.

The .ci/run of c5320ca on a clean clone with ../shared beside it (after the
fix below) ends SIGNOFF PASS for both configurations: cm_pm 64.52 deg at
worst (ff_hot, OTA2 holding cut at x) and 64.38 deg over the 16 samples;
row 3 32.04 ns (ss_hot) and 19.86 to 25.12 ns over the samples; row 1
63.02 dB; row 2 43.25 ns (ss_hot); vocm 0.864 to 0.968 V; after trim f0
-0.09 to +0.61% and Q -1.41 to +1.01% over the corners and samples; row 6
2.79 mA; row 7 within 0.35%; start-up 3.813 us. Three stretch figures moved
the other way: the output common mode one clock after release reads
28.46 mV at ss_cold (21.24 before) and 33.47 and 37.27 mV in tt samples 2
and 4 (34.64 and 33.12), the common-mode error at the sampling instants
5.26 mV at ss_cold (3.58), and R12's sense error -3.77 mV (-3.23). MF's
gate is six times wider: its overlap to vdd and 2.2 fF more of extracted
wiring to vdd and vss add to avg's capacitance to fixed nets, against which
the balance unit XCB was sized; their share in these figures was not
separated.

Records outside CI at c5320ca: make cm-mismatch (doc/ota_cm_mismatch_ss_hot.md)
reads row 3 31.09 to 32.85 ns over the 16 ss_hot samples (30.32 to 32.62 as
landed) and cm_pm 66.02 to 67.12 deg; make crossings (doc/crossings_table.md)
ends SIGNOFF PASS with row 3 19.12 to 28.79 ns, cm_pm 64.11 deg at worst (slow
devices with low passives), gain 62.40 dB at fast devices, 1.7 V, 125 C (63.03
before) and after trim f0 -0.08 to +0.58%, Q -1.31 to +1.14%.

A trial of OTA2 in the static holding load (0.8 ns pulses of 0.1 mA a side,
extracted OTA): the swing back after a 100 to 128 mV disturbance was 20.5
to 23.8% of its peak over the four corners as landed, and 4.8 to 6.5% on
the redrawn cell.

### The ring-down's first sample was the reset state
Failure: the .ci/run of 0be9c88 on a clean clone ended SIGNOFF FAIL. In tt
sample 3 the fit refused the mid-code ring-down of filter_trim and model_q
("not a damped sinusoid: rms residual 0.21% of the amplitude exceeds
0.20%"), so rows 4, 5 and 7 over the mismatch samples were not measured.
Cause: the first of the samples was taken 1 ns before the end of the phi2
that ends on the release edge, 0.7 ns after that edge, where V1 still holds
its reset value: -2.52 mV in that sample. As rst falls, OTA1's input
offset (x1p - x1n = -7.16 mV there) takes V1 to -10.43 mV before the
step's first charge arrives, so the ring passes 7.9 mV from the first
sample: 7.9 mV / sqrt(48) is 0.29% of the 0.4 V ring, which the fit's
other parameters take down to 0.21%. Fitted from its second sample on, the
same record leaves 0.0015%. The same seed on the OTA as landed read
-2.65 mV of offset and 0.074% (filter_trim at tt with three samples at
ae91c56). A trial of ota_ac_ac.cir's operating
point over 16 seeds (four OTAs each) gives an input offset sigma of 2.21 mV
as landed and 2.47 mV redrawn, the largest 6.82 and 7.26 mV: either design
has parts whose reset sample fails the fit, and this draw is one.
Fix: the ring-down's samples start at the end of the phi2 one clock after
the release edge (E0+17 in the datasheet's trim procedure), and the record
runs one clock longer; the release figures keep their instant
(benches/ringdown.py, tests/test_ringdown_samples.py).

### Row 3 in the clocked loads, against the OTA as landed (R34)
make cm-clocked at ae91c56 (the OTA as landed) and at c5320ca
(doc/ota_cm_clocked.md), worst of each figure, as landed / redrawn:

| Run | late error (mV) | overshoot holding (%) | overshoot integrating (%) |
|---|---|---|---|
| tt | 29.49 / 27.31 | 34.93 / 20.47 | 0.769 / 0.453 |
| ss_cold | 40.71 / 50.21 | 35.43 / 22.02 | 1.108 / 1.362 |
| ss_hot | 28.05 / 25.47 | 32.11 / 18.11 | 0.645 / 0.525 |
| ff_hot | 32.36 / 29.92 | 34.02 / 19.97 | 0.934 / 0.755 |

The settling times read the whole 250 ns window in both, and every disturbance
reached 104 mV or more. The two ss_cold figures that rose are not the loop's.
Each is the difference between the disturbed run and its undisturbed copy,
whose korq_clkgen runs on its own time steps. The 50.21 mV (OTA1 at rest, - at
0.500 of a clock) is read 6 ps from a phase edge that the copies cross 61 ps
apart. The next largest, 49.2 mV (OTA1, +0.3 V run, - at 0.000), is read at the
phi2 rising edge one clock after its disturbance, which the copies cross 59 ps
apart while the common-mode glitch of that edge falls at up to 0.90 V/ns: 0.90
V/ns x 59 ps = 53 mV; 1.8 ns before that edge the copies agree within 0.2 mV,
and 2 ns after it within 1.1 mV. The 1.362% overshoot (OTA2, -0.3 V run, + at
0.625) is -1.60 mV read at the next edge's own instant; 0.25 ns earlier the
error is +0.19 mV, no overshoot. With 1 ns about every phase edge of either
copy left out, the late error reads 22.99 / 20.25 mV (tt), 26.54 / 24.27
(ss_cold), 20.98 / 18.48 (ss_hot) and 24.17 / 21.56 (ff_hot), lower on the
redrawn OTA at every corner (the same runs' waveforms, measured again by hand;
the bench prints the figure with the edges in).
# Korq datasheet

Korq is a fully differential switched-capacitor LDI bandpass resonator for
SKY130, made for the receive channel of an ultrasonic flow meter. It is
centred at fclk/16 (500 kHz at an 8 MHz clock) with a Q of 5, and runs from
1.7 to 1.9 V over -40 to 125 C. Its output common mode is held by a fast
source-follower loop in each OTA, whose capacitive average is refreshed once
a clock; its common-mode settling (row 3) is judged in the OTA's integrating
load, at rest and with the outputs held 0.3 V a side, where it settles within
32.04 ns at worst against the 40 ns limit, and its loop keeps at least
64.4 deg of phase margin in every load case (the .ci/run of c5320ca); in the
loads as the clock generator switches them it is recorded and not met
(doc/ota_cm_clocked.md). A 4-bit trim
moves Q and a 3-bit trim moves f0. The control block korq_ctrl loads the trim
codes serially and runs the ring-down that the trim procedure measures, and a
Python model of the resonator picks the codes.

The analog core (korq_top) uses nfet_01v8, pfet_01v8 and cap_mim_m3_1 only.
korq_ota is drawn and extracted. The other analog blocks are simulated as
schematics with estimated wire loads, and korq_ctrl is placed and routed on
sky130hd.

## Pins

korq_top, the analog core:

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | input | common mode at vcm (about vdd/2), up to 0.9 V differential step | differential input, sampled by Cin on phi1 |
| voutp, voutn | output | vcm +- 0.3 V a side | bandpass output V1, valid at the end of phi2 and held through phi1 |
| clk | input | 0 to vdd square, 50% duty | sampling clock; phi1 while clk is high |
| ibias | input | 10 uA into the pin | bias current reference |
| rst | input | 0 or vdd, active high | shorts each OTA's outputs together and holds its summing nodes at vcmi; the common-mode loop stays closed |
| rcm | input | 0 or vdd, active high, only with rst | forces both refresh phases of each OTA (its average at vcmh) and ties the outputs to the quiet mid-supply reference: a defined common-mode state, with the common-mode loop open; lower it at least 12 clocks before rst so that the loop and the refresh remove what it leaves |
| q0 to q3 | input | 0 or vdd | Q trim code, 0 to 15 (q3 the most significant bit) |
| f0 to f2 | input | 0 or vdd | f0 trim code, 0 to 7 (f2 the most significant bit) |
| vdd, vss | supply | 1.7 to 1.9 V | supply and ground |

korq_ctrl, the control logic (sky130hd), clocked by the same clk:

| Pin | Direction | Function |
|---|---|---|
| clk | input | 8 MHz clock, rising edge active |
| rst_n | input | asynchronous reset, active low, released synchronously through two flip-flops |
| sen | input | serial enable, through a two-flop synchroniser: while it is high, sdi is shifted in once a clock |
| sdi | input | serial data, q3 first and f0 last (seven bits), through a synchroniser equal to sen's |
| cal_start | input | through a two-flop synchroniser: a rising edge starts a ring-down (ignored while busy) |
| q[3:0], f[2:0] | output | trim codes to the analog core; they change once, together, two clocks after the rising clk edge that takes sen's fall |
| rst | output | to the core's rst: high while korq_ctrl is in reset, and for 14 clocks from two clocks after the rising clk edge that takes cal_start's rise |
| rcm | output | to the core's rcm: high while korq_ctrl is in reset, and for the first 2 of those 14 clocks |
| busy | output | high for 14 + 96 clocks from the same edge as rst: the reset and the 96-clock ring-down |

korq_ctrl's inputs may come from a host that is not timed to clk, such as a
microcontroller or a test program. cal_start, sen and sdi each pass a two-flop
synchroniser: the pin reaches one flip-flop and nothing else, and the logic
reads only the second. Call E0 the first rising clk edge that takes a change of
an input. The logic acts on it two clocks later, on E0 + 2, the third rising
edge counted from E0:

- cal_start rising: rst, rcm and busy rise on E0 + 2, the first edge that
  responds to it; rcm falls on E0 + 4, rst on E0 + 16 and busy on E0 + 112
  (2, 14 and 14 + 96 clocks).
- sen falling: q and f change on E0 + 2.
- sen and sdi while loading: the bit that E0 takes is shifted in on E0 + 2.

A change from 5 ns after a rising clk edge to 5 ns before the next is taken by
that next edge; the flow times this window at both Liberty corners. A change
nearer an edge may be taken by that edge or by the next one, so E0 is then
known to within a clock, and the first flip-flop has a whole period to settle
before the second takes it. Hold cal_start high for at least two clocks, and
low for at least two clocks before it rises again.

sen and sdi make a serial port that shifts one bit a clock, so the host that
drives them must run at clk's rate (clocked by clk, or from the same source,
at any fixed phase): it changes sen and sdi together, once a clock, in the
window above. Their synchronisers are equal, so the bits stay aligned with
sen. A host that does not run at clk's rate cannot load the word bit by bit.

rst_n may be asserted at any time; its release passes two flip-flops of its
own. If R0 is the rising edge that takes the release, the logic and the
synchronisers leave reset after R0 + 1, and R0 + 2 is the first edge on which
they act: it takes the inputs, and lowers rst and rcm. The flow times the
release from 0 to 25 ns after a rising edge. In reset, korq_ctrl drives the
mid codes (q = 8, f = 4).

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.7 to 1.9 V |
| Temperature | -40 to 125 C |
| Clock | 8 MHz for 500 kHz; 12 MHz (750 kHz) is a stretch figure |
| Bias current | 10 uA into ibias |
| Input source | 1 kohm differential (500 ohm a leg) |
| Output load | the next stage's input branch (0.8 pF sampled on phi1) |
| Control pins | driven through about 1 kohm, 1 ns edges |

## Performance

The table gives every row of the specification as the sign-off run below
judged it. The Source column says which netlists made each figure: the
extracted korq_ota alone, the whole resonator (extracted korq_ota with the
other analog blocks as schematics), the model, or the logic's RTL and routed
layout. Only a run whose last line is SIGNOFF PASS is signed off. A row marked
"missed" is either pending (signoff/pending says why) or a stretch row. "The
run above" below is the run that the table names.

Row 3 is judged with the OTA in its integrating load, at rest and with its
outputs held 0.3 V a side in both polarities, a disturbance of each sign at
every eighth of a clock. Its phase margin is the return ratio of the
common-mode loop, from a voltage and a current injection at a cut, taken
once at the gates of the common-mode sinks and once at the sense follower's
output, in each of the OTA's load cases: integrating and holding, as OTA1
and as OTA2, with each branch that korq_top ties to the OTA in that phase.
OTA2 holding, with the lightest load, sets the worst figure. In the loads as the clock generator switches them,
a disturbance that lands at a sampling instant or while the OTA holds leaves
errors for more than a clock, and row 3 is not met there (doc/ota_cm_clocked.md,
a record outside CI): common-mode settling is shown for the OTA in its
integrating load, not yet in the clocked environment.

Rows marked "(stretch)" judge a budget of the design plan and gate nothing.
Two miss: the noise estimate (below) and R4's output common mode one clock
after release in two of the tt mismatch samples, which the table's corner
rows do not show (signoff/pending gives both).

<!-- results:begin -->
Generated by scripts/results_table.py from the spec/table.md of `.ci/run (make test: signoff run on every configuration in signoff/) on a clean clone with ../shared beside it`,
run on 2026-12-26 11:07 UTC at commit c5320ca. Do not edit by hand.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| 1. OTA open-loop differential DC gain | at least 60 | 63.017 | dB | ss_hot | 63.017 | 67.136 | met | korq_ota extracted |
| 1. OTA DC gain, mismatch samples | at least 60 | 65.876 | dB | tt sample 8 | 65.876 | 66.446 | met | korq_ota extracted |
| 2. Settling to 0.1% of a 0.5 V differential step, filter's feedback factor and load | at most 50 | 43.248 | ns | ss_hot | 32.241 | 43.248 | met | korq_ota extracted |
| 2. Differential settling, mismatch samples | at most 50 | 35.606 | ns | tt sample 2 | 30.655 | 35.606 | met | korq_ota extracted |
| 3. Common-mode settling to 1% of a 100 mV disturbance (worse of both signs) | at most 40 | 32.04 | ns | ss_hot | 21.12 | 32.04 | met | korq_ota extracted |
| 3. Common-mode settling, mismatch samples | at most 40 | 25.12 | ns | tt sample 11 | 19.86 | 25.12 | met | korq_ota extracted |
| 3. Common-mode loop phase margin | at least 60 | 64.522 | deg | ff_hot | 64.522 | 92.437 | met | korq_ota extracted |
| 3. Common-mode loop phase margin, mismatch samples | at least 60 | 64.379 | deg | tt sample 14 | 64.379 | 88.213 | met | korq_ota extracted |
| 3. Output common mode | at least 0.75, at most 1.05 | 0.96803 | V | ff_hot | 0.86365 | 0.96803 | met | korq_ota extracted |
| 3. Output common mode, mismatch samples | at least 0.75, at most 1.05 | 0.93178 | V | tt sample 4 | 0.90319 | 0.93178 | met | korq_ota extracted |
| 4. Centre frequency error from 500 kHz after trim (12 us ring-down) | at least -1, at most 1 | 0.5793 | % | tt | -0.09048 | 0.5793 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| 4. Centre frequency error after trim, mismatch samples | at least -1, at most 1 | 0.6051 | % | tt sample 5 | 0.5681 | 0.6051 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| 5. Q error from 5 after trim (same ring-down) | at least -3, at most 3 | -1.403 | % | tt | -1.403 | 1.009 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| 5. Q error after trim, mismatch samples | at least -3, at most 3 | -1.414 | % | tt sample 6 | -1.414 | -1.375 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| 6. Supply current with the 8 MHz clock, whole resonator | at most 3.6 | 2.7915 | mA | tt | 2.7915 | 2.7915 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| 7. Model Q against the transistor ring-down Q, same trim code | at least -2, at most 2 | 0.3475 | % | ss_hot | 0.03245 | 0.3475 | met on the schematic | model against the transistor ring-down |
| 7. Model Q against transistors, mismatch samples | at least -2, at most 2 | 0.05735 | % | tt sample 6 | 0.02398 | 0.05735 | met on the schematic | model against the transistor ring-down |
| Integrated output noise, 400 to 600 kHz, model estimate from .noise | at most 200 | 488.9 | uVrms | ff_hot | 315.3 | 488.9 | missed on the schematic (stretch) | model (estimate) |
| Q error after trim at a 12 MHz clock (f0 750 kHz) | at least -5, at most 5 | -1.417 | % | tt fclk=12000000.0 | -1.417 | 1.006 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| Ring-down centre frequency at the mid trim codes, typical | at least 480000, at most 520000 | 4.9685e+05 | Hz | tt | 4.9685e+05 | 4.9685e+05 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| Ring-down Q at the mid trim codes, typical (the untrimmed Q printed beside row 5) | at least 4.4, at most 5.6 | 5.0733 |  | tt | 5.0733 | 5.0733 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| Ring-down centre frequency at the mid trim codes, every corner | at least 480000, at most 520000 | 4.9334e+05 | Hz | ss_hot | 4.9334e+05 | 5.0007e+05 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| Ring-down Q at the mid trim codes, every corner | at least 4.4, at most 5.6 | 5.3471 |  | ff_hot | 4.7883 | 5.3471 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| Differential loop phase margin at the filter's feedback factor and load | at least 60 | 88.418 | deg | ss_cold | 88.418 | 105.53 | met | korq_ota extracted |
| Power-up (1 us supply ramp) until both OTA output common modes sit inside 0.75 to 1.05 V, within 10 mV of final | at most 5 | 3.813 | us | ff_hot | 3.188 | 3.813 | met on the schematic | transistors: korq_ota extracted, other blocks schematic |
| korq_ctrl self-checking bench against its reference model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL (Icarus) |
| korq_ctrl reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL (Icarus) |
| korq_ctrl routed setup slack, slow corner, 5% derate | at least 0 | 4.7191 | ns | tt | 4.7191 | 4.7191 | met | routed layout (ORFS) |
| korq_ctrl routed hold slack, slow corner, 5% derate | at least 0 | 0.3616 | ns | tt | 0.3616 | 0.3616 | met | routed layout (ORFS) |
| korq_ctrl routed setup slack, fast corner, 5% derate | at least 0 | 4.8108 | ns | tt | 4.8108 | 4.8108 | met | routed layout (ORFS) |
| korq_ctrl routed hold slack, fast corner, 5% derate | at least 0 | 0.1474 | ns | tt | 0.1474 | 0.1474 | met | routed layout (ORFS) |
| korq_ctrl detailed-route DRC markers | at most 0 | 0 |  | tt | 0 | 0 | met | routed layout (ORFS) |
| korq_ctrl antenna violations after routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed layout (ORFS) |
| R1: common-mode follower output x, every load case (plan: at least 0.2 V at ss_cold) | at least 0.2 | 0.23137 | V | ss_cold | 0.23137 | 0.53413 | met (stretch) | korq_ota extracted |
| R2: worst Ron*C of the Ca gate over 0.5 to 1.4 V | at most 3 | 1.7946 | ns | ss_cold | 0.036352 | 1.7946 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R2: worst Ron*C of the Cin gate over 0.5 to 1.4 V | at most 3 | 1.7964 | ns | ss_cold | 0.036333 | 1.7964 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R2: worst Ron*C of the Cq gate over 0.5 to 1.4 V | at most 3 | 1.8099 | ns | ss_cold | 0.036527 | 1.8099 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R2: worst Ron*C of the Cb gate over 0.5 to 1.4 V | at most 3 | 1.7993 | ns | ss_cold | 0.036376 | 1.7993 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R19: refresh share path times Cs, worst Ron of the output-side gate over vcm +- 0.4 V plus that of the avg-side gate over vcmh +- 0.1 V, PMOS wells at vcmh (plan: 2 Ron Cs at most 15 ns) | at most 15 | 14.175 | ns | ss_cold | 0.68308 | 14.175 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R19: refresh charge path times Cs, worst Ron of the vcm-side gate over vcmr +- 0.1 V plus that of the vcmh-side gate over vcmh +- 0.1 V, PMOS wells at vcmh | at most 15 | 14.176 | ns | ss_cold | 0.637 | 14.176 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R3: input-pair tail source-drain voltage, every load case | at least 0.15 | 0.37468 | V | ss_cold | 0.37468 | 0.68324 | met (stretch) | korq_ota extracted |
| R4: summing nodes against vcmi just before rst is released | at most 5 | 0.3903 | mV | ss_hot | 0.1271 | 0.3903 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R4: output common mode against vcm one clock after release | at most 30 | 28.46 | mV | ss_cold | 16.61 | 28.46 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R5: V1 settled peak swing a side about vcm, 0.4 V peak ring-down | at most 0.35 | 0.2267 | V | ss_cold | 0.2181 | 0.2267 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R5: V2 settled peak swing a side about vcm, 0.4 V peak ring-down | at most 0.35 | 0.3051 | V | ss_cold | 0.2959 | 0.3051 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R26: peak of V1 in every ring-down of filter_trim, differential (plan: 0.4 V +- 5%); the mid codes' step is fixed, each trimmed ring-down's sized from the one before | at least 0.38, at most 0.42 | 0.4068 | V | ff_hot | 0.3964 | 0.4068 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R26: peak of V1 in model_q's ring-down at the mid codes, differential (plan: 0.4 V +- 5%) | at least 0.38, at most 0.42 | 0.4068 | V | ff_hot | 0.4046 | 0.4068 | met on the schematic (stretch) | model (estimate) |
| R7: non-overlap gap between phi1 and phi2 (plan: 2.5 +- 1 ns) | at least 1.5, at most 3.5 | 3.0492 | ns | ss_hot | 2.0865 | 3.0492 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R7: phi1 integrating window at 8 MHz (plan: at least 55 ns) | at least 55 | 59.433 | ns | ss_hot | 59.433 | 60.409 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R7: phi2 integrating window at 8 MHz (plan: at least 55 ns) | at least 55 | 59.468 | ns | ss_hot | 59.468 | 60.417 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R31: phi1d falls after phi1, so that the bottom plates open after the top plates (plan: about 1 ns) | at least 0.5, at most 1.5 | 1.3373 | ns | ss_hot | 0.9065 | 1.3373 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R31: phi2d falls after phi2, so that the bottom plates open after the top plates (plan: about 1 ns) | at least 0.5, at most 1.5 | 1.3374 | ns | ss_hot | 0.9067 | 1.3374 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R15: Delta = vcmh - vcm, the refresh's offset of avg over the output common mode (plan: 0.04 to 0.2 V) | at least 0.04, at most 0.2 | 0.061724 | V | ss_cold | 0.061724 | 0.14011 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| R12: (avg - vocm) - Delta with the refresh clocked, zero signal and 0.5 V differential | at least -10, at most 10 | -3.7692 | mV | ss_cold | -3.7692 | -1.8963 | met (stretch) | korq_ota extracted |
| R16: worst output common-mode error at the sampling instants in the ring-down | at most 10 | 5.256 | mV | ss_cold | 1.705 | 5.256 | met on the schematic (stretch) | transistors: korq_ota extracted, other blocks schematic |
| 1. OTA open-loop differential DC gain, drawn korq_ota extracted | at least 60 | 63.017 | dB | ss_hot | 63.017 | 67.136 | met | korq_ota extracted |
<!-- results:end -->

Also reported, with no limit:

| Quantity | Value | Source |
|---|---|---|
| Supply current | 2.79 mA at tt with the 8 MHz clock (row 6) | whole resonator, filter_idd in the run above |
| Output noise, 400 to 600 kHz | 315 to 489 uVrms over the corners, 402 uVrms at tt (kT/C alone: 186 uVrms at tt) | model estimate in model_q of the run above: kT/C of every switched branch and each OTA's input noise from .noise, sampled with the closed-loop bandwidth; ngspice has no periodic noise analysis, so this is an estimate, and it misses the 200 uVrms stretch figure. It counts the loads' switch noise both in the OTAs' .noise run and in kT/C, and so reads high by at most about 10 uVrms (design notes, Noise estimate over the stretch limit) |
| korq_ota area | 59.91 x 121.73 um, 7293 um2 | korq_ota.area_um2 of signoff/korq_ota.toml in the run above |
| korq_ctrl area | 4144 um2 core, 110 cells | ctrl_flow (area_um2, cells) in the run above |

## Trim procedure

f0 and Q are trimmed once, from one ring-down at the mid codes. Each step is
given with the command that does it in this project and with what a chip's
test program does instead. The pick needs only the measured ring-downs and
one file that ships with the IP, model/korq/typical.json (step 4).

Clock edges below are rising edges of clk. korq_ctrl passes cal_start, sen
and sdi through two-flop synchronisers (rtl/korq_ctrl.sv): it acts on an
input two edges after the edge that takes it.

1. **Load the mid codes.** korq_ctrl comes out of reset with q = 8 and f = 4.
   To load any code, raise sen, shift the seven bits into sdi (q3 first), and
   lower sen; the trim pins change together two clocks after the clock edge
   that takes sen's fall. Here,
   `make ringdown` runs filter_trim, whose first ring-down loads 8 and 4
   through korq_ctrl (co-simulated from its RTL in Icarus).
2. **Kick and record the ring-down.** Raise cal_start for at least two
   clocks; call E0 the edge that takes it high. korq_ctrl raises rst, rcm
   and busy on E0+2; rcm falls on E0+4, rst on E0+16 and busy on E0+112.
   So rst holds the integrators for 14 clocks, with the common-mode refresh
   forced (rcm) for the first 2 of them: the forced refresh defines the
   common-mode state, and the 12 clocks that follow with the common-mode loop
   closed let the refresh remove what the forced state left (at ss_cold,
   42 mV from the final common mode to 7 mV).

   - **Input step.** Step the input by about 0.92 V differential inside the
     last clock of rst, before E0+16. filter_trim steps it 5 ns before E0+16,
     with a 1 ns edge (benches/ringdown.py); no other instant has been
     simulated.
   - **Samples.** phi2 is high while clk is low and ends just after each
     edge (1.65 ns after it in filter_trim's tt run); V1 = voutp - voutn is
     sampled 1 ns before phi2 ends. Sample n (n = 0, 1, ...) is taken at
     the end of the phi2 that ends on E0+17+n. Take none on E0+16, the edge
     that lowers rst: V1 there still holds its reset value, and each OTA's
     input offset moves it as rst falls, so that sample lies off the ring
     by up to several mV and the fit can refuse the record. The pick reads
     samples 0 to 47 (E0+17 to E0+64); the 12 us record of rows 4 and 5 is
     samples 0 to 95 (E0+17 to E0+112), the last as busy falls.

   A test program digitises voutp - voutn at those instants. The step gives
   about 0.4 V peak at V1 at tt; for the check in step 6, scale it by 0.4 V
   over the peak just measured (as filter_trim does).
3. **Fit it.** `python3 -m korq.fit SAMPLES --fclk 8e6` fits a damped sinusoid
   with a DC term and prints f0, Q and the pole z. f0 is the natural frequency
   of the fitted pole, |s|/2pi with s = fclk ln z: the bandpass centre, which
   row 4 and the pick use. The ring frequency of the record is lower. A
   growing or garbled record is an error, never a Q. The pick needs only the
   first 48 samples: over the 36 records of a sign-off run, 48 gave f0 within
   0.016% and Q within 0.10% of the whole record's fit, and filter_trim's
   ring-down at the mid codes records 48.
4. **Pick the codes.** The pick scales the measured pole by the model's steps
   between the codes and takes the code nearest fclk/16 and Q = 5; a target
   out of reach is an error. The steps come from the typical model file
   model/korq/typical.json: korq_top's capacitor arrays at tt (the fixed part
   and each trim bit's units, the mean of the p and n sides, in fF) with ideal
   OTAs. scripts/typical_model.py generates it (`make typical-model`) from the
   capacitor listing of a run at tt with no mismatch sample, and the file's
   first field names that run and the commit. filter_trim and a test program
   pick the same way, from that file and the measured ring-down alone:
   `python3 -m korq.trim --z-re RE --z-im IM --codes 8 4 --fclk 8e6 --model model/korq/typical.json`
   (with model/ on PYTHONPATH). Without `--model` the pick takes the nominal
   unit counts. A missing or garbled file is an error, never a pick. The
   kit's capacitor corners scale every unit alike, so at the four corners
   the file's steps equal those of the corner's own capacitors; what the
   file does not know is a part's mismatch draw.
5. **Load them.** As in step 1, with the picked codes.
6. **Check them.** Ring down again and fit: filter_trim's second ring-down
   prints f0_err_pct and q_err_pct (rows 4 and 5). Only after a miss (f0
   more than 1% or Q more than 3% off) does filter_trim pick again, from
   that second ring-down's pole at the codes it was taken at, with the same
   file, and ring down a third time.

## Curves

Each picture is drawn by a committed script from the run named in its footer.

The ring-down at the mid codes and its fit (scripts/plot_ringdown.py):

![Ring-down at the mid trim codes, tt](ringdown_tt.png)

The OTA's loop gain at the filter's feedback factor and load, all four load
cases, the worst in colour, with both margins (scripts/plot_bode.py):

![OTA loop gain](ota_bode_tt.png)

The bandpass magnitude response of the model, with the capacitors, gains and
settling residues that model_q measured at tt (scripts/plot_response.py). No
transistor points are drawn: a steady-state transient at each frequency is
too long for CI and was not run.

![Bandpass response, model](response_tt.png)

f0 and Q over the corners and mismatch samples, before and after trim
(scripts/plot_corners.py):

![f0 and Q before and after trim](trim_corners.png)

The drawn korq_ota and the routed korq_ctrl (scripts/plot_layout.py,
scripts/plot_ctrl_layout.py):

![korq_ota layout](korq_ota_layout.png)

![korq_ctrl layout](korq_ctrl_layout.png)

The model's f0 and Q at every trim code are in doc/model_codes.md
(scripts/model_codes.py).

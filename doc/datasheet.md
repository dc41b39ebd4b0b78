# Korq datasheet

Korq is a fully differential switched-capacitor LDI bandpass resonator for
SKY130, made for the receive channel of an ultrasonic flow meter. It is
centred at fclk/16 (500 kHz at an 8 MHz clock) with a Q of 5, and runs from
1.7 to 1.9 V over -40 to 125 C. Its output common mode is held by a fast
source-follower loop in each OTA, whose capacitive average is refreshed once
a clock, so that common-mode settling does not limit the clock. A 4-bit trim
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
| rst | input | 0 or vdd, active high | shorts each OTA's outputs together, holds its summing nodes at vcmi, ties the outputs to the quiet mid-supply reference |
| q0 to q3 | input | 0 or vdd | Q trim code, 0 to 15 (q3 the most significant bit) |
| f0 to f2 | input | 0 or vdd | f0 trim code, 0 to 7 (f2 the most significant bit) |
| vdd, vss | supply | 1.7 to 1.9 V | supply and ground |

korq_ctrl, the control logic (sky130hd), clocked by the same clk:

| Pin | Direction | Function |
|---|---|---|
| clk | input | 8 MHz clock, rising edge active |
| rst_n | input | asynchronous reset, active low, released synchronously through two flip-flops |
| sen | input | serial enable: while high, sdi is shifted in on each rising clk edge |
| sdi | input | serial data, q3 first and f0 last (seven bits) |
| cal_start | input | a rising edge starts a ring-down (ignored while busy) |
| q[3:0], f[2:0] | output | trim codes to the analog core; they change once, on the clock after sen falls |
| rst | output | to the core's rst: high while korq_ctrl is in reset, and for 8 clocks after cal_start |
| busy | output | high for 8 + 96 clocks after cal_start: the reset and the 96-clock ring-down |

The inputs of korq_ctrl are synchronous to clk. They must change no earlier
than the rising clk edge and settle within 25 ns after it, which is how the
flow times them. In reset, korq_ctrl drives the mid codes (q = 8, f = 4).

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
"missed" is one that the pending list explains.

<!-- results:begin -->
<!-- results:end -->

Also reported, with no limit:

| Quantity | Value | Source |
|---|---|---|
| Supply current | see row 6 | whole resonator at tt, with the 8 MHz clock |
| Output noise, 400 to 600 kHz | see the noise row | model estimate: kT/C of every switched branch and each OTA's input noise from .noise, sampled with the closed-loop bandwidth; ngspice has no periodic noise analysis, so this is an estimate |
| korq_ota area | 49.92 x 105.67 um, 5275 um2 | korq_ota.area_um2 of `signoff run signoff/korq_ota.toml` |
| korq_ctrl area | 3468 um2 core, 96 cells | ctrl_flow (area_um2, cells) |

## Trim procedure

f0 and Q are trimmed once, from one ring-down at the mid codes. Each step is
given with the command that does it in this project and with what a chip's
test program does instead.

1. **Load the mid codes.** korq_ctrl comes out of reset with q = 8 and f = 4.
   To load any code, raise sen, shift the seven bits into sdi (q3 first), and
   lower sen; the trim pins change together on the next clock. Here,
   `make ringdown` runs filter_trim, whose first ring-down loads 8 and 4
   through korq_ctrl (co-simulated from its RTL in Icarus).
2. **Kick and record a 12 us ring-down.** Pulse cal_start. korq_ctrl holds rst
   for 8 clocks, while the input is stepped by about 0.9 V differential just
   before rst falls, then busy stays high for 96 more clocks. Sample V1 at
   the end of each phi2 (96 samples). A test program digitises voutp - voutn
   at those instants.
3. **Fit it.** `python3 -m korq.fit SAMPLES --fclk 8e6` fits a damped sinusoid
   with a DC term and prints f0, Q and the pole z. A growing or garbled record
   is an error, never a Q.
4. **Pick the codes.** The pick scales the measured pole by the model's steps
   between the codes and takes the code nearest fclk/16 and Q = 5; a target
   out of reach is an error. filter_trim uses the model with the capacitors as
   its own run draws them. A test program uses the same model with the typical
   capacitors, or `python3 -m korq.trim --z-re RE --z-im IM --codes 8 4 --fclk 8e6`
   with the nominal steps.
5. **Load them.** As in step 1, with the picked codes.
6. **Check them.** Ring down again and fit: filter_trim's second ring-down
   prints f0_err_pct and q_err_pct (rows 4 and 5). A second pick follows only
   a miss.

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

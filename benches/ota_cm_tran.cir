korq_ota common-mode settling after a common-mode charge on the outputs

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice
.include $ROOT/spice/korq_clkgen.spice

* Gear integration, a tight reltol and a junction gmin of 1e-13 S: the first
* transient step of this deck, several OTAs with their own bias each, is
* marginal with the defaults at ss_hot and ff_hot ("timestep too small").
* abstol 1e-11 A and vntol 10 uV: with the defaults the step control stalled
* on the clock edge after rst at ss_hot; 10 uV is 1% of the tolerance judged
.option method=gear reltol=1e-4 gmin=1e-13 abstol=1e-11 vntol=1e-5

vdd vdd 0 {vdd}
.param tper = {1/fclk}

* the integrating load cases of the loop-gain deck (1 and 3), with the
* refresh clocked and the OTA's vcm pin on the quiet vcmr, as in the filter;
* each case has its own bias and references, so that the charge one case
* pushes through its loads into vcm and vcmi reaches no other case; the
* refresh clocks come from korq_clkgen, its clock through 200 ohm with 1 ns
* edges, rst (both refresh phases on) through 1 kohm for the first 2 clocks.
* OTA1's cases share on phi1 (r1), OTA2's on phi2 (r2), as in the filter
.subckt dutt vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb gp gn op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
* differential DC closed by a servo through 1e6 H: it holds v(op) - v(on) at
* voff for the operating point and is open over the run; 1e12 H is not used
* because L/dt near 1e24 loses the branch equation to rounding
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - voff)
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - voff)
lsp dsp gp 1e6
lsn dsn gn 1e6
.ends dutt

vclk clk_src 0 pulse(0 {vdd} {0.5*tper} 1n 1n {0.5*tper-1n} {tper})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} {2*tper} {vdd} {2*tper+1n} 0)
rrst rst_src rst 1k
xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd 0 korq_clkgen

ib1 vdd ibias1 10u
rib1 vdd ibias1 10meg
cib1 ibias1 0 100f
xb1 ibias1 vbp1 vbpc1 vbnc1 vbn1 vcm1 vcmr1 vcmh1 vcmi1 vdd 0 korq_bias
xd1 vcmr1 vcmh1 vcmi1 vbp1 vbpc1 vbnc1 vbn1 vdd r1 r1b r2 r2b g1p g1n op1 on1 dutt voff=0
xl1p op1 g1n vcm1 vcmi1 vdd 0 vcm1 load_int1
xl1n on1 g1p vcm1 vcmi1 vdd 0 vcm1 load_int1

ib3 vdd ibias3 10u
rib3 vdd ibias3 10meg
cib3 ibias3 0 100f
xb3 ibias3 vbp3 vbpc3 vbnc3 vbn3 vcm3 vcmr3 vcmh3 vcmi3 vdd 0 korq_bias
xd3 vcmr3 vcmh3 vcmi3 vbp3 vbpc3 vbnc3 vbn3 vdd r2 r2b r1 r1b g3p g3n op3 on3 dutt voff=0
xl3p op3 g3n vcm3 vcmi3 vdd 0 vcm3 load_int2
xl3n on3 g3p vcm3 vcmi3 vdd 0 vcm3 load_int2

* a second copy of each case, for the negative disturbances
ib1n vdd ibias1n 10u
rib1n vdd ibias1n 10meg
cib1n ibias1n 0 100f
xb1n ibias1n vbp1n vbpc1n vbnc1n vbn1n vcm1n vcmr1n vcmh1n vcmi1n vdd 0 korq_bias
xd1n vcmr1n vcmh1n vcmi1n vbp1n vbpc1n vbnc1n vbn1n vdd r1 r1b r2 r2b g1np g1nn op1n on1n dutt voff=0
xl1np op1n g1nn vcm1n vcmi1n vdd 0 vcm1n load_int1
xl1nn on1n g1np vcm1n vcmi1n vdd 0 vcm1n load_int1

ib3n vdd ibias3n 10u
rib3n vdd ibias3n 10meg
cib3n ibias3n 0 100f
xb3n ibias3n vbp3n vbpc3n vbnc3n vbn3n vcm3n vcmr3n vcmh3n vcmi3n vdd 0 korq_bias
xd3n vcmr3n vcmh3n vcmi3n vbp3n vbpc3n vbnc3n vbn3n vdd r2 r2b r1 r1b g3np g3nn op3n on3n dutt voff=0
xl3np op3n g3nn vcm3n vcmi3n vdd 0 vcm3n load_int2
xl3nn on3n g3np vcm3n vcmi3n vdd 0 vcm3n load_int2

* common-mode disturbance: equal charge into both outputs, 1 ns pulses with
* 0.1 ns edges, swept across one clock: from 6 clocks on, one every 2 1/8
* clocks, so that the eight of a train fall T/8 apart in the clock; each
* window of 2 clocks ends before the next pulse. The first copy of a case
* takes them positive, the second negative, so every position has both
* signs. The current is sized per load case for at least 100 mV at tt and
* ss_hot (cm_peak_mv prints the smallest peak). ota_cm runs the deck a
* second time with qon = 0, its reference: the same copies with the same
* mismatch draws, undisturbed
.param qon = 1
.param iq1 = {qon*0.345m}
.param iq3 = {qon*0.40m}
.param tq = {6*tper}
.param tqp = {2.125*tper}
iq1pp 0 op1 pulse(0 {iq1} {tq} 0.1n 0.1n 0.8n {tqp} 8)
iq1pn 0 on1 pulse(0 {iq1} {tq} 0.1n 0.1n 0.8n {tqp} 8)
iq3pp 0 op3 pulse(0 {iq3} {tq} 0.1n 0.1n 0.8n {tqp} 8)
iq3pn 0 on3 pulse(0 {iq3} {tq} 0.1n 0.1n 0.8n {tqp} 8)
iq1np 0 op1n pulse(0 {-iq1} {tq} 0.1n 0.1n 0.8n {tqp} 8)
iq1nn 0 on1n pulse(0 {-iq1} {tq} 0.1n 0.1n 0.8n {tqp} 8)
iq3np 0 op3n pulse(0 {-iq3} {tq} 0.1n 0.1n 0.8n {tqp} 8)
iq3nn 0 on3n pulse(0 {-iq3} {tq} 0.1n 0.1n 0.8n {tqp} 8)

.tran 0.1n {23*tper} 0 0.5n

.control
save v(op1) v(on1) v(op3) v(on3) v(op1n) v(on1n) v(op3n) v(on3n)
run
set wr_singlescale
set wr_vecnames
let cm1 = (v(op1) + v(on1))/2
let cm3 = (v(op3) + v(on3))/2
let cm1n = (v(op1n) + v(on1n))/2
let cm3n = (v(op3n) + v(on3n))/2
wrdata cm.txt cm1 cm3 cm1n cm3n
.endc
.end

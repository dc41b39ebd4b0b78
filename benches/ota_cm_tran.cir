korq_ota common-mode settling after a common-mode charge on the outputs

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice
.include $ROOT/spice/korq_clkgen.spice

* Gear integration and a junction gmin of 1e-13 S: with the trapezoidal
* rule and the default gmin the first transient steps of several OTAs, each
* with its own bias, were marginal at ss_hot and ff_hot. abstol 1e-11 A and
* vntol 10 uV: with the defaults the step control stalled on a clock edge at
* ss_hot in some mismatch samples; 10 uV is 1% of the tolerance judged
.option method=gear gmin=1e-13 abstol=1e-11 vntol=1e-5

vdd vdd 0 {vdd}
.param tper = {1/fclk}

* one OTA with the operating point's two aids, both through 1 kH chokes and
* so open over the run: the average obeys the refresh's DC law (avg = vocm +
* vcmh - vcm, within the rails), so that the run starts close to where the
* clocked refresh settles, and a servo on the summing nodes holds
* v(op) - v(on) at voff. A 0.1 V disturbance for 20 ns moves a choke's
* current by 2 pA. 1e6 H stopped three of sixteen ss_hot mismatch samples on
* their first time step: a step that Newton misses once is cut eightfold, and
* L/dt (1e18 at 1 ps) then loses the branch equation to rounding
.subckt dut vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb gp gn op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
bav dav 0 v = min(max(0.5*(v(op) + v(on)) + v(vcmh) - v(vcm), 0), v(vdd))
lav dav xota.avg 1e3
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - {voff})
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - {voff})
lsp dsp gp 1e3
lsn dsn gn 1e3
.ends dut

* one bias for each OTA, so that the charge one copy pushes through its loads
* into vcm and vcmi reaches no other copy
.subckt bias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd
ib vdd ibias 10u
rib vdd ibias 10meg
cib ibias 0 100f
xb ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd 0 korq_bias
.ends bias

* a filter's two OTAs at one differential level voff, each in its load while
* it integrates (OTA1: CI1 + Cq feedback, Cin, Ca, Cb and the next stage;
* OTA2: CI2 feedback, Cb and Ca), with its own bias, and its refresh clocked
* as in the filter: OTA1 shares on r1, OTA2 on r2
.subckt pair vdd r1 r1b r2 r2b op1 on1 op2 on2 voff=0
xb1 vbp1 vbpc1 vbnc1 vbn1 vcm1 vcmr1 vcmh1 vcmi1 vdd bias
xd1 vcmr1 vcmh1 vcmi1 vbp1 vbpc1 vbnc1 vbn1 vdd r1 r1b r2 r2b g1p g1n op1 on1 dut voff={voff}
xl1p op1 g1n vcm1 vcmi1 vdd 0 vcm1 load_int1
xl1n on1 g1p vcm1 vcmi1 vdd 0 vcm1 load_int1
xb2 vbp2 vbpc2 vbnc2 vbn2 vcm2 vcmr2 vcmh2 vcmi2 vdd bias
xd2 vcmr2 vcmh2 vcmi2 vbp2 vbpc2 vbnc2 vbn2 vdd r2 r2b r1 r1b g2p g2n op2 on2 dut voff={voff}
xl2p op2 g2n vcm2 vcmi2 vdd 0 vcm2 load_int2
xl2n on2 g2p vcm2 vcmi2 vdd 0 vcm2 load_int2
.ends pair

* the refresh clocks from korq_clkgen, its clock through 200 ohm with 1 ns
* edges, its rst low through 1 kohm. ota_cm runs the deck so for a few clocks,
* undisturbed, and then drives the disturbed runs from sources that repeat
* one period of the four phases it drove here (korq.replay)
vclk clk_src 0 pulse(0 {vdd} {0.5*tper} 1n 1n {0.5*tper-1n} {tper})
vrst rst_src 0 0
rclk clk_src clk 200
rrst rst_src rst 1k
xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd 0 korq_clkgen

* the pair at rest, or held voff differential (ota_cm runs the deck at 0
* and at +-0.6 V, 0.3 V a side as at V2's peak)
.param voff = 0
xpair vdd r1 r1b r2 r2b op1 on1 op2 on2 pair voff={voff}

* common-mode disturbance: equal charge into both outputs of each OTA, from
* the waveforms wq1 (OTA1) and wq2 (OTA2) at 1 mA a volt. ota_cm writes
* their trains of 1 ns pulses (0.1 ns edges), with alternating signs and
* positions across a clock; left at zero, the deck runs undisturbed
vq1 wq1 0 0
vq2 wq2 0 0
g1p 0 op1 wq1 0 1m
g1n 0 on1 wq1 0 1m
g2p 0 op2 wq2 0 1m
g2n 0 on2 wq2 0 1m

.param tstop = 48
.tran 0.1n {tstop*tper} 0 0.5n

.control
save v(op1) v(on1) v(op2) v(on2)
run
set wr_singlescale
set wr_vecnames
let cm1 = (v(op1) + v(on1))/2
let cm2 = (v(op2) + v(on2))/2
let dm1 = v(op1) - v(on1)
let dm2 = v(op2) - v(on2)
wrdata cm.txt cm1 cm2 dm1 dm2
.endc
.end

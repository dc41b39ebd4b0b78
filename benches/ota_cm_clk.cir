korq_ota common-mode settling in the filter's clocked loads

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice
.include $ROOT/spice/korq_clkgen.spice

* Gear integration, a junction gmin of 1e-13 S, abstol 1e-11 A and vntol
* 10 uV, as in ota_cm_tran.cir
.option method=gear gmin=1e-13 abstol=1e-11 vntol=1e-5

vdd vdd 0 {vdd}
.param tper = {1/fclk}

* one OTA with the operating point's two aids, both through 1e6 H chokes and
* so open over the run: the average obeys the refresh's DC law (avg = vocm +
* vcmh - vcm, within the rails), so that the run starts close to where the
* clocked refresh settles, and a servo on the summing nodes holds
* v(op) - v(on) at voff. 1e12 H is not used because L/dt near 1e24 loses the
* branch equation to rounding
.subckt dut vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb gp gn op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
bav dav 0 v = min(max(0.5*(v(op) + v(on)) + v(vcmh) - v(vcm), 0), v(vdd))
lav dav xota.avg 1e6
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - {voff})
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - {voff})
lsp dsp gp 1e6
lsn dsn gn 1e6
.ends dut

* one bias for each OTA, so that the charge one copy pushes through its loads
* into vcm and vcmi reaches no other copy
.subckt bias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd
ib vdd ibias 10u
rib vdd ibias 10meg
cib ibias 0 100f
xb ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd 0 korq_bias
.ends bias

* a filter's two OTAs at one differential level voff, each with its own bias,
* in the filter's loads switched by their own korq_clkgen, whose clock comes
* through 200 ohm with 1 ns edges and whose rst is low through 1 kohm.
* OTA1 (op1, on1) shares on r1 and OTA2 (op2, on2) on r2, as in the filter.
* Cin's input holds OTA1's differential output against Cq's damping: the
* output settles where Cin (in - vcm) = Cq (out - vcm), so in sits
* voff/2 Cq/Cin from vcm a side (Cq/Cin 0.388 for the MIM units below),
* through the filter's 500 ohm a leg. Cb's input (V1 in the filter) and Ca's
* (V2) are at rest
.subckt pair vdd clk_src rst_src op1 on1 op2 on2 voff=0
rclk clk_src clk 200
rrst rst_src rst 1k
xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd 0 korq_clkgen

xb1 vbp1 vbpc1 vbnc1 vbn1 vcm1 vcmr1 vcmh1 vcmi1 vdd bias
xd1 vcmr1 vcmh1 vcmi1 vbp1 vbpc1 vbnc1 vbn1 vdd r1 r1b r2 r2b g1p g1n op1 on1 dut voff={voff}
bip ipsrc 0 v = v(vcm1) + {0.5*voff*0.388}
bin insrc 0 v = v(vcm1) - {0.5*voff*0.388}
rip ipsrc inp 500
rin insrc inn 500
xl1p op1 g1n vcm1 vcmi1 vdd 0 inp phi1 phi1d phi1db phi2 phi2d phi2db load_clk1
xl1n on1 g1p vcm1 vcmi1 vdd 0 inn phi1 phi1d phi1db phi2 phi2d phi2db load_clk1

xb2 vbp2 vbpc2 vbnc2 vbn2 vcm2 vcmr2 vcmh2 vcmi2 vdd bias
xd2 vcmr2 vcmh2 vcmi2 vbp2 vbpc2 vbnc2 vbn2 vdd r2 r2b r1 r1b g2p g2n op2 on2 dut voff={voff}
xl2p op2 g2n vcm2 vcmi2 vdd 0 vcm2 phi1 phi1d phi1db phi2 phi2d phi2db load_clk2
xl2n on2 g2p vcm2 vcmi2 vdd 0 vcm2 phi1 phi1d phi1db phi2 phi2d phi2db load_clk2
.ends pair

vclk clk_src 0 pulse(0 {vdd} {0.5*tper} 1n 1n {0.5*tper-1n} {tper})
vrst rst_src 0 0

* the pair at rest, or held voff differential (ota_cm_clocked runs the deck
* at 0 and at +-0.6 V, 0.3 V a side as at V2's peak)
.param voff = 0
xpair vdd clk_src rst_src op1 on1 op2 on2 pair voff={voff}

* common-mode disturbance: equal charge into both outputs of each OTA, from
* the waveforms wq1 (OTA1) and wq2 (OTA2) at 1 mA a volt. ota_cm_clocked
* writes their trains of 1 ns pulses (0.1 ns edges), with alternating signs,
* the positions across a clock and the amplitude for each position; left at
* zero, the deck runs undisturbed, the reference of the disturbed run
vq1 wq1 0 0
vq2 wq2 0 0
g1p 0 op1 wq1 0 1m
g1n 0 on1 wq1 0 1m
g2p 0 op2 wq2 0 1m
g2n 0 on2 wq2 0 1m

.param tstop = 48
.tran 0.1n {tstop*tper} 0 0.5n

.control
save v(op1) v(on1) v(op2) v(on2) v(xpair.phi1) v(xpair.phi2)
run
set wr_singlescale
set wr_vecnames
let cm1 = (v(op1) + v(on1))/2
let cm2 = (v(op2) + v(on2))/2
let dm1 = v(op1) - v(on1)
let dm2 = v(op2) - v(on2)
let phi1 = v(xpair.phi1)
let phi2 = v(xpair.phi2)
wrdata cm.txt cm1 cm2 dm1 dm2 phi1 phi2
.endc
.end

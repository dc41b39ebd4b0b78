korq_ota differential step settling in the two integrating configurations

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice
.include $ROOT/spice/korq_clkgen.spice

* supply and bias
vdd vdd 0 {vdd}
ib vdd ibias 10u
rib vdd ibias 10meg
* wiring of the bias input pin; without it the first time steps can stall on that node
cib ibias 0 100f
xbias ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd 0 korq_bias
.param tper = {1/fclk}
* the clock period as a node, for the measures
vtper tper 0 {tper}

* refresh clocks from korq_clkgen, its clock through 200 ohm with 1 ns edges,
* rst (both refresh phases on) through 1 kohm for the first 2 clocks
vclk clk_src 0 pulse(0 {vdd} {0.5*tper} 1n 1n {0.5*tper-1n} {tper})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} {2*tper} {vdd} {2*tper+1n} 0)
rrst rst_src rst 1k
xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd 0 korq_clkgen

* one OTA per integrating configuration; the output starts at -0.25 V differential
.subckt dut vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb gp gn op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
* differential DC set by a servo through 1e6 H: it fixes the operating point, and over
* the run it moves the summing-node charge by under 1e-19 C; 1e12 H is not used
* because L/dt near 1e24 loses the branch equation to rounding
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - voff)
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - voff)
lsp dsp gp 1e6
lsn dsn gn 1e6
.ends dut

* charge packet: each side's bottom plates step by a from vcm +- a/2 with a 1 ns edge,
* 4 ns into the integrating phase (phi2 for OTA1 at 6 clocks, phi1 for OTA2
* half a clock later), where the bottom-plate switches close in the filter;
* the output rises 0.5 V differential, and falls back 4 clocks later
* a = 0.25 V times feedback over sampling capacitance: (CI1 + Cq)/(Cin + Ca), CI2/Cb
.param a1 = 0.3551
.param a2 = 0.9295
.param t1 = {6*tper + 4n}
.param t2 = {6.5*tper + 4n}
.param tw = {4*tper}

* OTA1 recharges its refresh capacitors while it integrates (phi2), OTA2 too (phi1)
xd1 vcmr vcmh vcmi vbp vbpc vbnc vbn vdd r1 r1b r2 r2b gp1 gn1 op1 on1 dut voff=-0.25
xl1p op1 gn1 vcm vcmi vdd 0 dp1 load_int1
xl1n on1 gp1 vcm vcmi vdd 0 dn1 load_int1
vdp1 dp1 vcm dc {0.5*a1} pulse({0.5*a1} {-0.5*a1} {t1} 1n 1n {tw-1n} {2*tw})
vdn1 dn1 vcm dc {-0.5*a1} pulse({-0.5*a1} {0.5*a1} {t1} 1n 1n {tw-1n} {2*tw})

xd2 vcmr vcmh vcmi vbp vbpc vbnc vbn vdd r2 r2b r1 r1b gp2 gn2 op2 on2 dut voff=-0.25
xl2p op2 gn2 vcm vcmi vdd 0 dp2 load_int2
xl2n on2 gp2 vcm vcmi vdd 0 dn2 load_int2
vdp2 dp2 vcm dc {0.5*a2} pulse({0.5*a2} {-0.5*a2} {t2} 1n 1n {tw-1n} {2*tw})
vdn2 dn2 vcm dc {-0.5*a2} pulse({-0.5*a2} {0.5*a2} {t2} 1n 1n {tw-1n} {2*tw})

.tran 0.05n {11.2*tper} 0 0.05n

.control
save v(op1) v(on1) v(op2) v(on2) v(phi1) v(phi2) v(vdd) v(tper)
run
* the waveforms too, for the model's settling residues (model_q)
set wr_singlescale
set wr_vecnames
wrdata ota_settle.txt v(op1) v(on1) v(op2) v(on2) v(phi1) v(phi2)
let tper = v(tper)[0]
* settle: from the start of the input edge to the last crossing of 0.5 mV (0.1% of
* 0.5 V) around the final value, the mean of the last 3 ns before the phase ends
* (1 ns before the top-plate switch opens); if the output is still outside
* 0.5 mV there, the figure is the whole window
let half = 0.5*v(vdd)[0]
let ta = 6*tper
meas tran e1r when v(phi2)=$&half fall=1 from=$&ta
let tb = 10*tper
meas tran e1f when v(phi2)=$&half fall=1 from=$&tb
let tc = 6.5*tper
meas tran e2r when v(phi1)=$&half fall=1 from=$&tc
let td = 10.5*tper
meas tran e2f when v(phi1)=$&half fall=1 from=$&td
let vd1 = v(op1) - v(on1)
let vd2 = v(op2) - v(on2)
let s = 6*tper + 4n
let a = e1r - 4n
let b = e1r - 1n
meas tran f1r avg vd1 from=$&a to=$&b
meas tran i1r find vd1 at=$&s
let er1r = abs(vd1 - f1r)
meas tran c1r when er1r=0.5m cross=last from=$&s to=$&b
meas tran m1r max er1r from=$&a to=$&b
let step1r = f1r - i1r
echo "step_v = $&step1r"
let ts1r = (c1r - s)*1e9
if m1r > 0.5m
  let ts1r = (b - s)*1e9
end
echo "t_settle_ns = $&ts1r"
let s = 10*tper + 4n
let a = e1f - 4n
let b = e1f - 1n
meas tran f1f avg vd1 from=$&a to=$&b
meas tran i1f find vd1 at=$&s
let er1f = abs(vd1 - f1f)
meas tran c1f when er1f=0.5m cross=last from=$&s to=$&b
meas tran m1f max er1f from=$&a to=$&b
let step1f = f1f - i1f
echo "step_v = $&step1f"
let ts1f = (c1f - s)*1e9
if m1f > 0.5m
  let ts1f = (b - s)*1e9
end
echo "t_settle_ns = $&ts1f"
let s = 6.5*tper + 4n
let a = e2r - 4n
let b = e2r - 1n
meas tran f2r avg vd2 from=$&a to=$&b
meas tran i2r find vd2 at=$&s
let er2r = abs(vd2 - f2r)
meas tran c2r when er2r=0.5m cross=last from=$&s to=$&b
meas tran m2r max er2r from=$&a to=$&b
let step2r = f2r - i2r
echo "step_v = $&step2r"
let ts2r = (c2r - s)*1e9
if m2r > 0.5m
  let ts2r = (b - s)*1e9
end
echo "t_settle_ns = $&ts2r"
let s = 10.5*tper + 4n
let a = e2f - 4n
let b = e2f - 1n
meas tran f2f avg vd2 from=$&a to=$&b
meas tran i2f find vd2 at=$&s
let er2f = abs(vd2 - f2f)
meas tran c2f when er2f=0.5m cross=last from=$&s to=$&b
meas tran m2f max er2f from=$&a to=$&b
let step2f = f2f - i2f
echo "step_v = $&step2f"
let ts2f = (c2f - s)*1e9
if m2f > 0.5m
  let ts2f = (b - s)*1e9
end
echo "t_settle_ns = $&ts2f"
.endc
.end

korq_ota differential step settling in the two integrating configurations

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice
.include $ROOT/spice/korq_clkgen.spice

* Gear integration and a junction gmin of 1e-13 S, as in ota_cm_tran.cir:
* with the defaults the first time steps of this deck stalled on a bias node
* at some corners. reltol stays at its default: 1e-4 took 1.6 times the CPU
* and moved each settling time by 0.015 ns and model_q's settling residues by
* 1% at most over the four corners (design notes, "Fifth landing: CI time")
.option method=gear gmin=1e-13
vdd vdd 0 {vdd}
.param tper = {1/fclk}
* the clock period as a node, for the measures
vtper tper 0 {tper}

* each OTA has its own bias, as in ota_cm_tran.cir
ib1 vdd ibias1 10u
rib1 vdd ibias1 10meg
cib1 ibias1 0 100f
xb1 ibias1 vbp1 vbpc1 vbnc1 vbn1 vcm1 vcmr1 vcmh1 vcmi1 vdd 0 korq_bias
ib2 vdd ibias2 10u
rib2 vdd ibias2 10meg
cib2 ibias2 0 100f
xb2 ibias2 vbp2 vbpc2 vbnc2 vbn2 vcm2 vcmr2 vcmh2 vcmi2 vdd 0 korq_bias

* refresh clocks from korq_clkgen, its clock through 200 ohm with 1 ns edges,
* rst (both refresh phases on) through 1 kohm for the first 2 clocks
vclk clk_src 0 pulse(0 {vdd} {0.5*tper} 1n 1n {0.5*tper-1n} {tper})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} {2*tper} {vdd} {2*tper+1n} 0)
rrst rst_src rst 1k
xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd 0 korq_clkgen
* the reset gates' drive, the same reset through 1 kohm
vrt rt_src 0 pwl(0 {vdd} {2*tper} {vdd} {2*tper+1n} 0)
rrt rt_src rt 1k
vrtb rtb_src 0 pwl(0 0 {2*tper} 0 {2*tper+1n} {vdd})
rrtb rtb_src rtb 1k

* one OTA per integrating configuration
.subckt dut vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb rt rtb gp gn op on
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
* reset as in the filter: the summing nodes held at vcmi by 2 um NMOS
* switches, and both outputs tied to vcmr by 40 um gates, whose junctions
* load them as the filter's reset gates do; after release the integrating
* capacitors hold zero differential until the first charge packet
xrgp gp rt vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgn gn rt vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp op vcm rt rtb vdd 0 korq_tg wn=40 wp=40
xtn on vcm rt rtb vdd 0 korq_tg wn=40 wp=40
.ends dut

* charge packets on each side's bottom plates, with 1 ns edges, 4 ns into the
* integrating phase (phi2 for OTA1, phi1 for OTA2 half a clock later), where
* the bottom-plate switches close in the filter. At 3 clocks they leave vcm
* for vcm +- a/2, which takes the output from zero to -0.25 V differential
* (a tied start at -0.25 V would be off by the reset gates' drop, up to 30 mV
* at ss_cold); at 6 clocks they step by a, the output rising 0.5 V
* differential, and they step back 4 clocks later
* a = 0.25 V times feedback over sampling capacitance: (CI1 + Cq)/(Cin + Ca), CI2/Cb
.param a1 = 0.3551
.param a2 = 0.9295
.param t1 = {6*tper + 4n}
.param t2 = {6.5*tper + 4n}
.param tw = {4*tper}
.param t01 = {t1 - 3*tper}
.param t02 = {t2 - 3*tper}

* OTA1 recharges its refresh capacitors while it integrates (phi2), OTA2 too (phi1)
xd1 vcmr1 vcmh1 vcmi1 vbp1 vbpc1 vbnc1 vbn1 vdd r1 r1b r2 r2b rt rtb gp1 gn1 op1 on1 dut
xl1p op1 gn1 vcm1 vcmi1 vdd 0 dp1 load_int1
xl1n on1 gp1 vcm1 vcmi1 vdd 0 dn1 load_int1
vdp1 dp1 vcm1 pwl(0 0 {t01} 0 {t01+1n} {0.5*a1} {t1} {0.5*a1} {t1+1n} {-0.5*a1} {t1+tw} {-0.5*a1} {t1+tw+1n} {0.5*a1})
vdn1 dn1 vcm1 pwl(0 0 {t01} 0 {t01+1n} {-0.5*a1} {t1} {-0.5*a1} {t1+1n} {0.5*a1} {t1+tw} {0.5*a1} {t1+tw+1n} {-0.5*a1})

xd2 vcmr2 vcmh2 vcmi2 vbp2 vbpc2 vbnc2 vbn2 vdd r2 r2b r1 r1b rt rtb gp2 gn2 op2 on2 dut
xl2p op2 gn2 vcm2 vcmi2 vdd 0 dp2 load_int2
xl2n on2 gp2 vcm2 vcmi2 vdd 0 dn2 load_int2
vdp2 dp2 vcm2 pwl(0 0 {t02} 0 {t02+1n} {0.5*a2} {t2} {0.5*a2} {t2+1n} {-0.5*a2} {t2+tw} {-0.5*a2} {t2+tw+1n} {0.5*a2})
vdn2 dn2 vcm2 pwl(0 0 {t02} 0 {t02+1n} {-0.5*a2} {t2} {-0.5*a2} {t2+1n} {0.5*a2} {t2+tw} {0.5*a2} {t2+tw+1n} {-0.5*a2})

* a 0.2 ns largest step: 0.05 ns took 1.4 times the CPU and moved each
* settling time by 0.015 ns at most over the four corners (design notes,
* "Fifth landing: CI time")
.tran 0.05n {11.2*tper} 0 0.2n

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

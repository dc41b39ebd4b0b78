korq_ota differential step settling in the two integrating configurations

.include $ROOT/benches/ota_loads.inc

* supply and bias
vdd vdd 0 {vdd}
ib vdd ibias 10u
rib vdd ibias 10meg
* wiring of the bias input pin; without it the first time steps can stall on that node
cib ibias 0 100f
xbias ibias vbp vbpc vbnc vbn vcm vcmi vdd 0 korq_bias

* one OTA per integrating configuration; the output starts at -0.25 V differential
.subckt dut vcm vcmi vbp vbpc vbnc vbn vdd gp gn op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vdd 0 korq_ota
* differential DC set by a servo through 1e6 H: it fixes the operating point, and in
* 620 ns it moves the summing-node charge by under 1e-19 C (0.03 uV at the output);
* 1e12 H is not used because L/dt near 1e24 loses the branch equation to rounding
* and throws the summing nodes at the first time step
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - voff)
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - voff)
lsp dsp gp 1e6
lsn dsn gn 1e6
.ends dut

* charge packet: each side's bottom plates step by a from vcm +- a/2 with a 1 ns edge,
* at 20 ns (output rises 0.5 V differential) and back at 320 ns (falls 0.5 V)
* a = 0.25 V times feedback over sampling capacitance: (CI1 + Cq)/(Cin + Ca), CI2/Cb
.param a1 = 0.3551
.param a2 = 0.9295
.param t1 = 20n
.param t2 = 320n
.param tw = 300n

xd1 vcm vcmi vbp vbpc vbnc vbn vdd gp1 gn1 op1 on1 dut voff=-0.25
xl1p op1 gn1 vcm vcmi vdd 0 dp1 load_int1
xl1n on1 gp1 vcm vcmi vdd 0 dn1 load_int1
vdp1 dp1 vcm dc {0.5*a1} pulse({0.5*a1} {-0.5*a1} {t1} 1n 1n {tw-1n} {2*tw})
vdn1 dn1 vcm dc {-0.5*a1} pulse({-0.5*a1} {0.5*a1} {t1} 1n 1n {tw-1n} {2*tw})

xd2 vcm vcmi vbp vbpc vbnc vbn vdd gp2 gn2 op2 on2 dut voff=-0.25
xl2p op2 gn2 vcm vcmi vdd 0 dp2 load_int2
xl2n on2 gp2 vcm vcmi vdd 0 dn2 load_int2
vdp2 dp2 vcm dc {0.5*a2} pulse({0.5*a2} {-0.5*a2} {t1} 1n 1n {tw-1n} {2*tw})
vdn2 dn2 vcm dc {-0.5*a2} pulse({-0.5*a2} {0.5*a2} {t1} 1n 1n {tw-1n} {2*tw})

.control
save v(op1) v(on1) v(op2) v(on2)
tran 0.05n 620n 0 0.05n
* settle: from the start of the input edge to the last crossing of 0.5 mV (0.1% of 0.5 V)
* around the final value, the mean of the last 19 ns of each 300 ns window; if the output
* is still outside 0.5 mV within those 19 ns, the figure is the whole window (300 ns)
let vd1 = v(op1) - v(on1)
meas tran s1_v0 avg vd1 from=0 to=19n
meas tran s1_vr avg vd1 from=300n to=319n
meas tran s1_vf avg vd1 from=600n to=619n
let s1_er = abs(vd1 - s1_vr)
let s1_ef = abs(vd1 - s1_vf)
meas tran s1_tr when s1_er=0.5m cross=last from=20n to=319n
meas tran s1_tf when s1_ef=0.5m cross=last from=320n to=619n
meas tran s1_pr max s1_er from=20n to=319n
meas tran s1_pf max s1_ef from=320n to=619n
meas tran s1_er_end max s1_er from=300n to=319n
meas tran s1_ef_end max s1_ef from=600n to=619n
let step1r = s1_vr - s1_v0
let step1f = s1_vf - s1_vr
echo "step_v = $&step1r"
echo "step_v = $&step1f"
let ts1r = (s1_tr - 20n)*1e9
let ts1f = (s1_tf - 320n)*1e9
if s1_er_end > 5e-4
  let ts1r = 300
end
if s1_ef_end > 5e-4
  let ts1f = 300
end
echo "t_settle_ns = $&ts1r"
echo "t_settle_ns = $&ts1f"
let vd2 = v(op2) - v(on2)
meas tran s2_v0 avg vd2 from=0 to=19n
meas tran s2_vr avg vd2 from=300n to=319n
meas tran s2_vf avg vd2 from=600n to=619n
let s2_er = abs(vd2 - s2_vr)
let s2_ef = abs(vd2 - s2_vf)
meas tran s2_tr when s2_er=0.5m cross=last from=20n to=319n
meas tran s2_tf when s2_ef=0.5m cross=last from=320n to=619n
meas tran s2_pr max s2_er from=20n to=319n
meas tran s2_pf max s2_ef from=320n to=619n
meas tran s2_er_end max s2_er from=300n to=319n
meas tran s2_ef_end max s2_ef from=600n to=619n
let step2r = s2_vr - s2_v0
let step2f = s2_vf - s2_vr
echo "step_v = $&step2r"
echo "step_v = $&step2f"
let ts2r = (s2_tr - 20n)*1e9
let ts2f = (s2_tf - 320n)*1e9
if s2_er_end > 5e-4
  let ts2r = 300
end
if s2_ef_end > 5e-4
  let ts2f = 300
end
echo "t_settle_ns = $&ts2r"
echo "t_settle_ns = $&ts2f"
.endc
.end

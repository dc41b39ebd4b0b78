korq_ota common-mode loop margin and settling after a common-mode charge on the outputs

.include $ROOT/benches/ota_loads.inc

* supply; each load case has its own bias and references, so that the
* charge one case pushes through its loads into vcm and vcmi reaches no other case
* Gear integration, a tight reltol and a junction gmin of 1e-13 S: with the
* defaults the first transient step of this deck (five OTAs, each with its own
* bias and GOhm common-mode average nodes) stalls on a bias node at ss_hot and
* ff_hot ("timestep too small" at 1e-16 s) after an operating point reached by
* gmin stepping
.option method=gear reltol=1e-4 gmin=1e-13

vdd vdd 0 {vdd}

* one OTA per load case; case 5 is case 1 held at 0.5 V differential output (full swing)
.subckt dut vcm vcmi vbp vbpc vbnc vbn vdd gp gn op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vdd 0 korq_ota
* differential DC closed by a servo through 1e6 H: it holds v(op) - v(on) at voff for the
* operating point, is open above 100 Hz, and in 420 ns moves the summing-node charge by
* under 1e-19 C; 1e12 H is not used because L/dt near 1e24 loses the branch equation to
* rounding and throws the summing nodes at the first time step
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - voff)
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - voff)
lsp dsp gp 1e6
lsn dsn gn 1e6
.ends dut

* the OTA reference pin takes vcm through vcmdK, which carries the AC stimulus of the
* loop-gain run only and is a plain DC reference in the transient; cibK is the wiring of
* the bias input pin, without which the first time steps can stall on that node
ib1 vdd ibias1 10u
rib1 vdd ibias1 10meg
cib1 ibias1 0 100f
xb1 ibias1 vbp1 vbpc1 vbnc1 vbn1 vcm1 vcmi1 vdd 0 korq_bias
vst1 vcmd1 vcm1 dc 0 ac 1
xd1 vcmd1 vcmi1 vbp1 vbpc1 vbnc1 vbn1 vdd gp1 gn1 op1 on1 dut voff=0
xl1p op1 gn1 vcm1 vcmi1 vdd 0 vcm1 load_int1
xl1n on1 gp1 vcm1 vcmi1 vdd 0 vcm1 load_int1

ib2 vdd ibias2 10u
rib2 vdd ibias2 10meg
cib2 ibias2 0 100f
xb2 ibias2 vbp2 vbpc2 vbnc2 vbn2 vcm2 vcmi2 vdd 0 korq_bias
vst2 vcmd2 vcm2 dc 0 ac 1
xd2 vcmd2 vcmi2 vbp2 vbpc2 vbnc2 vbn2 vdd gp2 gn2 op2 on2 dut voff=0
xl2p op2 gn2 vcm2 vcmi2 vdd 0 load_hold1
xl2n on2 gp2 vcm2 vcmi2 vdd 0 load_hold1

ib3 vdd ibias3 10u
rib3 vdd ibias3 10meg
cib3 ibias3 0 100f
xb3 ibias3 vbp3 vbpc3 vbnc3 vbn3 vcm3 vcmi3 vdd 0 korq_bias
vst3 vcmd3 vcm3 dc 0 ac 1
xd3 vcmd3 vcmi3 vbp3 vbpc3 vbnc3 vbn3 vdd gp3 gn3 op3 on3 dut voff=0
xl3p op3 gn3 vcm3 vcmi3 vdd 0 vcm3 load_int2
xl3n on3 gp3 vcm3 vcmi3 vdd 0 vcm3 load_int2

ib4 vdd ibias4 10u
rib4 vdd ibias4 10meg
cib4 ibias4 0 100f
xb4 ibias4 vbp4 vbpc4 vbnc4 vbn4 vcm4 vcmi4 vdd 0 korq_bias
vst4 vcmd4 vcm4 dc 0 ac 1
xd4 vcmd4 vcmi4 vbp4 vbpc4 vbnc4 vbn4 vdd gp4 gn4 op4 on4 dut voff=0
xl4p op4 gn4 vcm4 vcmi4 vdd 0 load_hold2
xl4n on4 gp4 vcm4 vcmi4 vdd 0 load_hold2

ib5 vdd ibias5 10u
rib5 vdd ibias5 10meg
cib5 ibias5 0 100f
xb5 ibias5 vbp5 vbpc5 vbnc5 vbn5 vcm5 vcmi5 vdd 0 korq_bias
vst5 vcmd5 vcm5 dc 0 ac 1
xd5 vcmd5 vcmi5 vbp5 vbpc5 vbnc5 vbn5 vdd gp5 gn5 op5 on5 dut voff=0.5
xl5p op5 gn5 vcm5 vcmi5 vdd 0 vcm5 load_int1
xl5n on5 gp5 vcm5 vcmi5 vdd 0 vcm5 load_int1

* common-mode disturbance: equal charge into both outputs, 1 ns pulses (0.1 ns edges),
* positive at 20 ns, negative at 220 ns; the current is sized per load case so that the
* output common mode moves at least 100 mV at tt and ss_hot (cm_peak_mv prints the smaller
* of both signs; the sizes hold for the present OTA and must follow its output load)
.param iq1 = 0.345m
.param iq2 = 0.185m
.param iq3 = 0.40m
.param iq4 = 0.066m
.param iq5 = 0.35m
iqp1 0 op1 pwl(0 0 20n 0 20.1n {iq1} 20.9n {iq1} 21n 0 220n 0 220.1n {-iq1} 220.9n {-iq1} 221n 0)
iqn1 0 on1 pwl(0 0 20n 0 20.1n {iq1} 20.9n {iq1} 21n 0 220n 0 220.1n {-iq1} 220.9n {-iq1} 221n 0)
iqp2 0 op2 pwl(0 0 20n 0 20.1n {iq2} 20.9n {iq2} 21n 0 220n 0 220.1n {-iq2} 220.9n {-iq2} 221n 0)
iqn2 0 on2 pwl(0 0 20n 0 20.1n {iq2} 20.9n {iq2} 21n 0 220n 0 220.1n {-iq2} 220.9n {-iq2} 221n 0)
iqp3 0 op3 pwl(0 0 20n 0 20.1n {iq3} 20.9n {iq3} 21n 0 220n 0 220.1n {-iq3} 220.9n {-iq3} 221n 0)
iqn3 0 on3 pwl(0 0 20n 0 20.1n {iq3} 20.9n {iq3} 21n 0 220n 0 220.1n {-iq3} 220.9n {-iq3} 221n 0)
iqp4 0 op4 pwl(0 0 20n 0 20.1n {iq4} 20.9n {iq4} 21n 0 220n 0 220.1n {-iq4} 220.9n {-iq4} 221n 0)
iqn4 0 on4 pwl(0 0 20n 0 20.1n {iq4} 20.9n {iq4} 21n 0 220n 0 220.1n {-iq4} 220.9n {-iq4} 221n 0)
iqp5 0 op5 pwl(0 0 20n 0 20.1n {iq5} 20.9n {iq5} 21n 0 220n 0 220.1n {-iq5} 220.9n {-iq5} 221n 0)
iqn5 0 on5 pwl(0 0 20n 0 20.1n {iq5} 20.9n {iq5} 21n 0 220n 0 220.1n {-iq5} 220.9n {-iq5} 221n 0)

.control
save v(vcm1) v(vcm3) v(op1) v(on1) v(xd1.xota.x) v(xd1.xota.xr) v(op2) v(on2) v(xd2.xota.x) v(xd2.xota.xr) v(op3) v(on3) v(xd3.xota.x) v(xd3.xota.xr) v(op4) v(on4) v(xd4.xota.x) v(xd4.xota.xr) v(op5) v(on5) v(xd5.xota.x) v(xd5.xota.xr)
* loop gain with the stimulus at the reference: the comparison pair sees xr - x and the
* loop returns x = T (xr - x), so T = x/(xr - x), the same as H/(1 - H) with H = x/xr
ac dec 20 1k 10g
let t1 = v(xd1.xota.x)/(v(xd1.xota.xr) - v(xd1.xota.x))
let tdb1 = db(t1)
let tpm1 = 180 + 180/pi*cph(t1)
meas ac pm1 find tpm1 when tdb1=0
meas ac ugf1 when tdb1=0
echo "cm_pm_deg = $&pm1"
echo "cm_ugf_hz = $&ugf1"
let t2 = v(xd2.xota.x)/(v(xd2.xota.xr) - v(xd2.xota.x))
let tdb2 = db(t2)
let tpm2 = 180 + 180/pi*cph(t2)
meas ac pm2 find tpm2 when tdb2=0
meas ac ugf2 when tdb2=0
echo "cm_pm_deg = $&pm2"
echo "cm_ugf_hz = $&ugf2"
let t3 = v(xd3.xota.x)/(v(xd3.xota.xr) - v(xd3.xota.x))
let tdb3 = db(t3)
let tpm3 = 180 + 180/pi*cph(t3)
meas ac pm3 find tpm3 when tdb3=0
meas ac ugf3 when tdb3=0
echo "cm_pm_deg = $&pm3"
echo "cm_ugf_hz = $&ugf3"
let t4 = v(xd4.xota.x)/(v(xd4.xota.xr) - v(xd4.xota.x))
let tdb4 = db(t4)
let tpm4 = 180 + 180/pi*cph(t4)
meas ac pm4 find tpm4 when tdb4=0
meas ac ugf4 when tdb4=0
echo "cm_pm_deg = $&pm4"
echo "cm_ugf_hz = $&ugf4"
let t5 = v(xd5.xota.x)/(v(xd5.xota.xr) - v(xd5.xota.x))
let tdb5 = db(t5)
let tpm5 = 180 + 180/pi*cph(t5)
meas ac pm5 find tpm5 when tdb5=0
meas ac ugf5 when tdb5=0
echo "cm_pm_deg = $&pm5"
echo "cm_ugf_hz = $&ugf5"
tran 0.05n 420n 0 0.05n
* settle: from the start of each pulse to the last crossing of 1 mV (1% of 100 mV) around
* the final value, the mean of the last 19 ns of each 200 ns window; if the output common
* mode is still outside 1 mV within those 19 ns, the figure is the whole window (200 ns)
let cm1 = (v(op1) + v(on1))/2
meas tran c1_v0 avg cm1 from=0 to=19n
meas tran c1_vp avg cm1 from=200n to=219n
meas tran c1_vn avg cm1 from=400n to=419n
let c1_ep = abs(cm1 - c1_vp)
let c1_en = abs(cm1 - c1_vn)
meas tran c1_tp when c1_ep=1m cross=last from=20n to=219n
meas tran c1_tn when c1_en=1m cross=last from=220n to=419n
let c1_dp = cm1 - c1_v0
let c1_dn = c1_vp - cm1
meas tran c1_pp max c1_dp from=20n to=219n
meas tran c1_pn max c1_dn from=220n to=419n
meas tran c1_ep_end max c1_ep from=200n to=219n
meas tran c1_en_end max c1_en from=400n to=419n
let cmp1 = min(c1_pp, c1_pn)*1e3
echo "cm_peak_mv = $&cmp1"
let cms1 = max(c1_tp - 20n, c1_tn - 220n)*1e9
if c1_ep_end > 1e-3
  let cms1 = 200
end
if c1_en_end > 1e-3
  let cms1 = 200
end
echo "cm_settle_ns = $&cms1"
let cm2 = (v(op2) + v(on2))/2
meas tran c2_v0 avg cm2 from=0 to=19n
meas tran c2_vp avg cm2 from=200n to=219n
meas tran c2_vn avg cm2 from=400n to=419n
let c2_ep = abs(cm2 - c2_vp)
let c2_en = abs(cm2 - c2_vn)
meas tran c2_tp when c2_ep=1m cross=last from=20n to=219n
meas tran c2_tn when c2_en=1m cross=last from=220n to=419n
let c2_dp = cm2 - c2_v0
let c2_dn = c2_vp - cm2
meas tran c2_pp max c2_dp from=20n to=219n
meas tran c2_pn max c2_dn from=220n to=419n
meas tran c2_ep_end max c2_ep from=200n to=219n
meas tran c2_en_end max c2_en from=400n to=419n
let cmp2 = min(c2_pp, c2_pn)*1e3
echo "cm_peak_mv = $&cmp2"
let cms2 = max(c2_tp - 20n, c2_tn - 220n)*1e9
if c2_ep_end > 1e-3
  let cms2 = 200
end
if c2_en_end > 1e-3
  let cms2 = 200
end
echo "cm_settle_ns = $&cms2"
let cm3 = (v(op3) + v(on3))/2
meas tran c3_v0 avg cm3 from=0 to=19n
meas tran c3_vp avg cm3 from=200n to=219n
meas tran c3_vn avg cm3 from=400n to=419n
let c3_ep = abs(cm3 - c3_vp)
let c3_en = abs(cm3 - c3_vn)
meas tran c3_tp when c3_ep=1m cross=last from=20n to=219n
meas tran c3_tn when c3_en=1m cross=last from=220n to=419n
let c3_dp = cm3 - c3_v0
let c3_dn = c3_vp - cm3
meas tran c3_pp max c3_dp from=20n to=219n
meas tran c3_pn max c3_dn from=220n to=419n
meas tran c3_ep_end max c3_ep from=200n to=219n
meas tran c3_en_end max c3_en from=400n to=419n
let cmp3 = min(c3_pp, c3_pn)*1e3
echo "cm_peak_mv = $&cmp3"
let cms3 = max(c3_tp - 20n, c3_tn - 220n)*1e9
if c3_ep_end > 1e-3
  let cms3 = 200
end
if c3_en_end > 1e-3
  let cms3 = 200
end
echo "cm_settle_ns = $&cms3"
let cm4 = (v(op4) + v(on4))/2
meas tran c4_v0 avg cm4 from=0 to=19n
meas tran c4_vp avg cm4 from=200n to=219n
meas tran c4_vn avg cm4 from=400n to=419n
let c4_ep = abs(cm4 - c4_vp)
let c4_en = abs(cm4 - c4_vn)
meas tran c4_tp when c4_ep=1m cross=last from=20n to=219n
meas tran c4_tn when c4_en=1m cross=last from=220n to=419n
let c4_dp = cm4 - c4_v0
let c4_dn = c4_vp - cm4
meas tran c4_pp max c4_dp from=20n to=219n
meas tran c4_pn max c4_dn from=220n to=419n
meas tran c4_ep_end max c4_ep from=200n to=219n
meas tran c4_en_end max c4_en from=400n to=419n
let cmp4 = min(c4_pp, c4_pn)*1e3
echo "cm_peak_mv = $&cmp4"
let cms4 = max(c4_tp - 20n, c4_tn - 220n)*1e9
if c4_ep_end > 1e-3
  let cms4 = 200
end
if c4_en_end > 1e-3
  let cms4 = 200
end
echo "cm_settle_ns = $&cms4"
let cm5 = (v(op5) + v(on5))/2
meas tran c5_v0 avg cm5 from=0 to=19n
meas tran c5_vp avg cm5 from=200n to=219n
meas tran c5_vn avg cm5 from=400n to=419n
let c5_ep = abs(cm5 - c5_vp)
let c5_en = abs(cm5 - c5_vn)
meas tran c5_tp when c5_ep=1m cross=last from=20n to=219n
meas tran c5_tn when c5_en=1m cross=last from=220n to=419n
let c5_dp = cm5 - c5_v0
let c5_dn = c5_vp - cm5
meas tran c5_pp max c5_dp from=20n to=219n
meas tran c5_pn max c5_dn from=220n to=419n
meas tran c5_ep_end max c5_ep from=200n to=219n
meas tran c5_en_end max c5_en from=400n to=419n
let cmp5 = min(c5_pp, c5_pn)*1e3
echo "cm_peak_mv = $&cmp5"
let cms5 = max(c5_tp - 20n, c5_tn - 220n)*1e9
if c5_ep_end > 1e-3
  let cms5 = 200
end
if c5_en_end > 1e-3
  let cms5 = 200
end
echo "cm_settle_ns = $&cms5"
.endc
.end

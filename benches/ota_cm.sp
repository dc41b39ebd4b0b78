korq_ota common-mode loop margin and settling

* OTA1 integrating (phi2): CI1 + Cq feedback, Cin, Ca and the top switch on the summing node, Cb and the next stage on the output
.subckt load_int1 out sum vcm vcmi vdd vss
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XTOP sum vdd t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST t1 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCIN t1 bin sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTIN1 bin vcm vdd vss vdd vss korq_tg wn=122 wp=122
XTIN2 bin vcm vss vdd vdd vss korq_tg wn=122 wp=122
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XTA1 ba vcm vdd vss vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm vss vdd vdd vss korq_tg wn=343 wp=343
XCQ t1 bq sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XTQ1 bq out vdd vss vdd vss korq_tg wn=47 wp=47
XTQ2 bq vcm vss vdd vdd vss korq_tg wn=47 wp=47
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb out vdd vss vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm vss vdd vdd vss korq_tg wn=99 wp=99
XT2R t2 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2S t2 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTN1 out nx vss vdd vdd vss korq_tg wn=122 wp=122
XTN2 nx vcm vdd vss vdd vss korq_tg wn=122 wp=122
XCN tn nx sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTNR tn vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load_int1

* OTA1 holding (phi1): CI1 only, the next stage's input branch on the output
.subckt load_hold1 out sum vcm vcmi vdd vss
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XTOP sum vss t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST t1 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCIN t1 bin sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTIN1 bin vcm vss vdd vdd vss korq_tg wn=122 wp=122
XTIN2 bin vcm vdd vss vdd vss korq_tg wn=122 wp=122
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XTA1 ba vcm vss vdd vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm vdd vss vdd vss korq_tg wn=343 wp=343
XCQ t1 bq sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XTQ1 bq out vss vdd vdd vss korq_tg wn=47 wp=47
XTQ2 bq vcm vdd vss vdd vss korq_tg wn=47 wp=47
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb out vss vdd vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm vdd vss vdd vss korq_tg wn=99 wp=99
XT2R t2 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2S t2 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTN1 out nx vdd vss vdd vss korq_tg wn=122 wp=122
XTN2 nx vcm vss vdd vdd vss korq_tg wn=122 wp=122
XCN tn nx sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTNR tn vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load_hold1

* OTA2 integrating (phi1): CI2 feedback, Cb on the summing node, Ca sampling the output
.subckt load_int2 out sum vcm vcmi vdd vss
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XTOP sum vdd t2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST t2 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb vcm vdd vss vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm vss vdd vdd vss korq_tg wn=99 wp=99
XTA1 out ba vdd vss vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm vss vdd vdd vss korq_tg wn=343 wp=343
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XT1R t1 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT1S t1 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load_int2

* OTA2 holding (phi2): CI2 only, junctions only on the output
.subckt load_hold2 out sum vcm vcmi vdd vss
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XTOP sum vss t2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST t2 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb vcm vss vdd vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm vdd vss vdd vss korq_tg wn=99 wp=99
XTA1 out ba vss vdd vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm vdd vss vdd vss korq_tg wn=343 wp=343
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XT1S t1 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load_hold2

* supply and bias
vdd vdd 0 {vdd}
ib vdd ibias 10u
rib vdd ibias 10meg
xbias ibias vbp vbpc vbnc vbn vcm vcmi vdd 0 korq_bias

* one OTA per load case, the reference input vcmd carries the common-mode test signal
.subckt dut vcm vcmi vbp vbpc vbnc vbn vdd gp gn sp sn op on
xota gp gn op on vbp vbpc vbnc vbn vcm vdd 0 korq_ota
* differential DC closed by a servo through 1e12 H, open above a few Hz
vip gp sp dc 0
vin gn sn dc 0
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on))
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on))
lsp dsp sp 1e12
lsn dsn sn 1e12
.ends dut

xd1 vcmd vcmi vbp vbpc vbnc vbn vdd gp1 gn1 sp1 sn1 op1 on1 dut
xl1p op1 sn1 vcm vcmi vdd 0 load_int1
xl1n on1 sp1 vcm vcmi vdd 0 load_int1
xd2 vcmd vcmi vbp vbpc vbnc vbn vdd gp2 gn2 sp2 sn2 op2 on2 dut
xl2p op2 sn2 vcm vcmi vdd 0 load_hold1
xl2n on2 sp2 vcm vcmi vdd 0 load_hold1
xd3 vcmd vcmi vbp vbpc vbnc vbn vdd gp3 gn3 sp3 sn3 op3 on3 dut
xl3p op3 sn3 vcm vcmi vdd 0 load_int2
xl3n on3 sp3 vcm vcmi vdd 0 load_int2
xd4 vcmd vcmi vbp vbpc vbnc vbn vdd gp4 gn4 sp4 sn4 op4 on4 dut
xl4p op4 sn4 vcm vcmi vdd 0 load_hold2
xl4n on4 sp4 vcm vcmi vdd 0 load_hold2
* 100 mV step on the OTA reference pin vcm with 1 ns edges: +100 mV at 20 ns, back (-100 mV) at 220 ns
vstep vcmd vcm dc 0 ac 1 pulse(0 0.1 20n 1n 1n 199n 1)

.control
save v(op1) v(on1) v(xd1.xota.x) v(xd1.xota.xr) v(op2) v(on2) v(xd2.xota.x) v(xd2.xota.xr) v(op3) v(on3) v(xd3.xota.x) v(xd3.xota.xr) v(op4) v(on4) v(xd4.xota.x) v(xd4.xota.xr)
* loop gain at the comparison pair: x = L (x - xr), so T = x/(xr - x)
ac dec 20 1k 10g
let t1 = v(xd1.xota.x)/(v(xd1.xota.xr) - v(xd1.xota.x))
let tdb1 = db(t1)
let tpm1 = 180 + 180/pi*cph(t1)
meas ac cm_pm_deg find tpm1 when tdb1=0
meas ac cm_ugf_hz when tdb1=0
let t2 = v(xd2.xota.x)/(v(xd2.xota.xr) - v(xd2.xota.x))
let tdb2 = db(t2)
let tpm2 = 180 + 180/pi*cph(t2)
meas ac cm_pm_deg find tpm2 when tdb2=0
meas ac cm_ugf_hz when tdb2=0
let t3 = v(xd3.xota.x)/(v(xd3.xota.xr) - v(xd3.xota.x))
let tdb3 = db(t3)
let tpm3 = 180 + 180/pi*cph(t3)
meas ac cm_pm_deg find tpm3 when tdb3=0
meas ac cm_ugf_hz when tdb3=0
let t4 = v(xd4.xota.x)/(v(xd4.xota.xr) - v(xd4.xota.x))
let tdb4 = db(t4)
let tpm4 = 180 + 180/pi*cph(t4)
meas ac cm_pm_deg find tpm4 when tdb4=0
meas ac cm_ugf_hz when tdb4=0
tran 0.05n 420n
let cm1 = (v(op1) + v(on1))/2
meas tran cmf10 find cm1 at=2.15e-07
let cme10 = abs(cm1 - cmf10)
meas tran cmt10 when cme10=1m fall=last from=2e-08 to=2.15e-07
meas tran cmf11 find cm1 at=4.15e-07
let cme11 = abs(cm1 - cmf11)
meas tran cmt11 when cme11=1m fall=last from=2.2e-07 to=4.15e-07
let cms1 = max(cmt10 - 20.5n, cmt11 - 220.5n)*1e9
echo "cm_settle_ns = $&cms1"
let cm2 = (v(op2) + v(on2))/2
meas tran cmf20 find cm2 at=2.15e-07
let cme20 = abs(cm2 - cmf20)
meas tran cmt20 when cme20=1m fall=last from=2e-08 to=2.15e-07
meas tran cmf21 find cm2 at=4.15e-07
let cme21 = abs(cm2 - cmf21)
meas tran cmt21 when cme21=1m fall=last from=2.2e-07 to=4.15e-07
let cms2 = max(cmt20 - 20.5n, cmt21 - 220.5n)*1e9
echo "cm_settle_ns = $&cms2"
let cm3 = (v(op3) + v(on3))/2
meas tran cmf30 find cm3 at=2.15e-07
let cme30 = abs(cm3 - cmf30)
meas tran cmt30 when cme30=1m fall=last from=2e-08 to=2.15e-07
meas tran cmf31 find cm3 at=4.15e-07
let cme31 = abs(cm3 - cmf31)
meas tran cmt31 when cme31=1m fall=last from=2.2e-07 to=4.15e-07
let cms3 = max(cmt30 - 20.5n, cmt31 - 220.5n)*1e9
echo "cm_settle_ns = $&cms3"
let cm4 = (v(op4) + v(on4))/2
meas tran cmf40 find cm4 at=2.15e-07
let cme40 = abs(cm4 - cmf40)
meas tran cmt40 when cme40=1m fall=last from=2e-08 to=2.15e-07
meas tran cmf41 find cm4 at=4.15e-07
let cme41 = abs(cm4 - cmf41)
meas tran cmt41 when cme41=1m fall=last from=2.2e-07 to=4.15e-07
let cms4 = max(cmt40 - 20.5n, cmt41 - 220.5n)*1e9
echo "cm_settle_ns = $&cms4"
.endc
.end

korq_ota open-loop gain, differential loop margin and operating point

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice
.include $ROOT/spice/korq_capi.spice
.include $ROOT/spice/korq_units.spice

* supply and bias
vdd vdd 0 {vdd}
ib vdd ibias 10u
rib vdd ibias 10meg
xbias ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd 0 korq_bias

* static refresh levels: the integrating cases: the integrating cases
* recharge their refresh capacitors (ch on), the holding cases share them
vhi hi 0 {vdd}
vlo lo 0 0

* one OTA per load case for the operating point and the AC run
* the common-mode average has no DC path of its own with the refresh switches
* static; its only aid is DC-only and obeys the refresh's DC law, avg = vocm +
* vcmh - vcm, kept within the rails as a refresh keeps it, through a 1e6 H
* choke (without the clamp a false operating point with avg above vdd exists);
* 1e6 H is open above a few kHz, and the deck's transient runs with it
.subckt dut vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb gp gn sp sn op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
bav dav 0 v = min(max(0.5*(v(op) + v(on)) + v(vcmh) - v(vcm), 0), v(vdd))
lav dav xota.avg 1e6
* loop broken at the gates by series injection, DC closed by a servo through
* 1e6 H, open at the crossover; 1e12 H (L/dt near 1e24) breaks the transient
vip gp sp dc 0 ac 0.5
vin gn sn dc 0 ac 0.5 180
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - voff)
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - voff)
lsp dsp sp 1e6
lsn dsn sn 1e6
.ends dut

xd1 vcmr vcmh vcmi vbp vbpc vbnc vbn vdd lo hi hi lo gp1 gn1 sp1 sn1 op1 on1 dut
xl1p op1 sn1 vcm vcmi vdd 0 vcm load_int1
xl1n on1 sp1 vcm vcmi vdd 0 vcm load_int1
xd2 vcmr vcmh vcmi vbp vbpc vbnc vbn vdd hi lo lo hi gp2 gn2 sp2 sn2 op2 on2 dut
xl2p op2 sn2 vcm vcmi vdd 0 load_hold1
xl2n on2 sp2 vcm vcmi vdd 0 load_hold1
xd3 vcmr vcmh vcmi vbp vbpc vbnc vbn vdd lo hi hi lo gp3 gn3 sp3 sn3 op3 on3 dut
xl3p op3 sn3 vcm vcmi vdd 0 vcm load_int2
xl3n on3 sp3 vcm vcmi vdd 0 vcm load_int2
xd4 vcmr vcmh vcmi vbp vbpc vbnc vbn vdd hi lo lo hi gp4 gn4 sp4 sn4 op4 on4 dut
xl4p op4 sn4 vcm vcmi vdd 0 load_hold2
xl4n on4 sp4 vcm vcmi vdd 0 load_hold2
xt4 op4 on4 vcmr vdd 0 load_hold2_ties

* start the operating point near the intended state, as in ota_cm_ac.cir
.nodeset v(xd1.xota.avg)=1.0 v(op1)=0.9 v(on1)=0.9 v(xd2.xota.avg)=1.0 v(op2)=0.9 v(on2)=0.9 v(xd3.xota.avg)=1.0 v(op3)=0.9 v(on3)=0.9 v(xd4.xota.avg)=1.0 v(op4)=0.9 v(on4)=0.9

.control
save v(vdd) v(vcm) v(vcmh) v(op1) v(on1) v(gp1) v(gn1) v(sp1) v(sn1) v(xd1.xota.x) v(xd1.xota.tail) v(op2) v(on2) v(gp2) v(gn2) v(sp2) v(sn2) v(xd2.xota.x) v(xd2.xota.tail) v(op3) v(on3) v(gp3) v(gn3) v(sp3) v(sn3) v(xd3.xota.x) v(xd3.xota.tail) v(op4) v(on4) v(gp4) v(gn4) v(sp4) v(sn4) v(xd4.xota.x) v(xd4.xota.tail)
op
let delta = v(vcmh) - v(vcm)
echo "delta_v = $&delta"
let vocmop1 = (v(op1) + v(on1))/2
echo "vocm_op_v = $&vocmop1"
let x1 = v(xd1.xota.x)
echo "x_v = $&x1"
let tvsd1 = v(vdd) - v(xd1.xota.tail)
echo "tail_vsd_v = $&tvsd1"
let vocmop2 = (v(op2) + v(on2))/2
echo "vocm_op_v = $&vocmop2"
let x2 = v(xd2.xota.x)
echo "x_v = $&x2"
let tvsd2 = v(vdd) - v(xd2.xota.tail)
echo "tail_vsd_v = $&tvsd2"
let vocmop3 = (v(op3) + v(on3))/2
echo "vocm_op_v = $&vocmop3"
let x3 = v(xd3.xota.x)
echo "x_v = $&x3"
let tvsd3 = v(vdd) - v(xd3.xota.tail)
echo "tail_vsd_v = $&tvsd3"
let vocmop4 = (v(op4) + v(on4))/2
echo "vocm_op_v = $&vocmop4"
let x4 = v(xd4.xota.x)
echo "x_v = $&x4"
let tvsd4 = v(vdd) - v(xd4.xota.tail)
echo "tail_vsd_v = $&tvsd4"
ac dec 20 10 10g
let a1 = (v(op1) - v(on1))/(v(gp1) - v(gn1))
let t1 = -(v(sp1) - v(sn1))/(v(gp1) - v(gn1))
let gdb1 = db(a1)
let gain1 = gdb1[0]
echo "dc_gain_db = $&gain1"
let tdb1 = db(t1)
let tph1 = 180/pi*cph(t1)
meas ac fc1 when tdb1=0
meas ac ph1 find tph1 when tdb1=0
let pm1 = 180 + ph1
echo "dm_pm_deg = $&pm1"
let a2 = (v(op2) - v(on2))/(v(gp2) - v(gn2))
let t2 = -(v(sp2) - v(sn2))/(v(gp2) - v(gn2))
let gdb2 = db(a2)
let gain2 = gdb2[0]
echo "dc_gain_db = $&gain2"
let tdb2 = db(t2)
let tph2 = 180/pi*cph(t2)
meas ac fc2 when tdb2=0
meas ac ph2 find tph2 when tdb2=0
let pm2 = 180 + ph2
echo "dm_pm_deg = $&pm2"
let a3 = (v(op3) - v(on3))/(v(gp3) - v(gn3))
let t3 = -(v(sp3) - v(sn3))/(v(gp3) - v(gn3))
let gdb3 = db(a3)
let gain3 = gdb3[0]
echo "dc_gain_db = $&gain3"
let tdb3 = db(t3)
let tph3 = 180/pi*cph(t3)
meas ac fc3 when tdb3=0
meas ac ph3 find tph3 when tdb3=0
let pm3 = 180 + ph3
echo "dm_pm_deg = $&pm3"
let a4 = (v(op4) - v(on4))/(v(gp4) - v(gn4))
let t4 = -(v(sp4) - v(sn4))/(v(gp4) - v(gn4))
let gdb4 = db(a4)
let gain4 = gdb4[0]
echo "dc_gain_db = $&gain4"
let tdb4 = db(t4)
let tph4 = 180/pi*cph(t4)
meas ac fc4 when tdb4=0
meas ac ph4 find tph4 when tdb4=0
let pm4 = 180 + ph4
echo "dm_pm_deg = $&pm4"
* the open-loop and loop gains, for the datasheet's Bode plot
set wr_singlescale
set wr_vecnames
wrdata ota_ac_bode.txt a1 t1 a2 t2 a3 t3 a4 t4
.endc
.end

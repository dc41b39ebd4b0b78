korq_ota in each integrator for the model: gain, feedback factor, crossover and noise

.include $ROOT/benches/ota_loads.inc
* the bias and switches around the OTA, as schematics; the OTA itself comes
* from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice

* supply and bias
vdd vdd 0 {vdd}
ib vdd ibias 10u
rib vdd ibias 10meg
xbias ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd 0 korq_bias
vhi hi 0 {vdd}
vlo lo 0 0

* the OTA in its integrating phase, loop broken at the gates
* avg and the differential DC are held by the same DC-only aids as in
* ota_ac_ac.cir, through 1e6 H chokes that are open above a few kHz; the
* stimulus sits at the top level so that .noise can name it
.subckt dut vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb gp gn sp sn op on
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
bav dav 0 v = min(max(0.5*(v(op) + v(on)) + v(vcmh) - v(vcm), 0), v(vdd))
lav dav xota.avg 1e6
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on))
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on))
lsp dsp sp 1e6
lsn dsn sn 1e6
.ends dut

* OTA1 integrating (phi2)
vip1 gp1 sp1 dc 0 ac 1
vin1 gn1 sn1 dc 0
xd1 vcmr vcmh vcmi vbp vbpc vbnc vbn vdd lo hi hi lo gp1 gn1 sp1 sn1 op1 on1 dut
xl1p op1 sn1 vcm vcmi vdd 0 vcm load_int1
xl1n on1 sp1 vcm vcmi vdd 0 vcm load_int1

* OTA2 integrating (phi1)
vip2 gp2 sp2 dc 0 ac 1
vin2 gn2 sn2 dc 0
xd2 vcmr vcmh vcmi vbp vbpc vbnc vbn vdd lo hi hi lo gp2 gn2 sp2 sn2 op2 on2 dut
xl2p op2 sn2 vcm vcmi vdd 0 vcm load_int2
xl2n on2 sp2 vcm vcmi vdd 0 vcm load_int2

.nodeset v(xd1.xota.avg)=1.0 v(op1)=0.9 v(on1)=0.9 v(xd2.xota.avg)=1.0 v(op2)=0.9 v(on2)=0.9

.control
* the loads' capacitors as drawn here, for the parasitics on the summing nodes,
* in a file of their own so that no solver note lands inside the listing
show c : c > model_q_ota_caps.txt
save v(op1) v(on1) v(gp1) v(gn1) v(sp1) v(sn1) v(op2) v(on2) v(gp2) v(gn2) v(sp2) v(sn2)
op
ac dec 20 1k 10g
* open-loop gain a and loop gain t; t/a below the OTA's poles is the feedback factor
let a1 = (v(op1) - v(on1))/(v(gp1) - v(gn1))
let t1 = -(v(sp1) - v(sn1))/(v(gp1) - v(gn1))
let a2 = (v(op2) - v(on2))/(v(gp2) - v(gn2))
let t2 = -(v(sp2) - v(sn2))/(v(gp2) - v(gn2))
let gain1 = mag(a1[0])
let gain2 = mag(a2[0])
let beta1 = mag(t1[0])/mag(a1[0])
let beta2 = mag(t2[0])/mag(a2[0])
echo "gain = $&gain1"
echo "beta = $&beta1"
echo "gain = $&gain2"
echo "beta = $&beta2"
let tdb1 = db(t1)
let tdb2 = db(t2)
meas ac fc1 when tdb1=0
meas ac fc2 when tdb2=0
echo "crossover_hz = $&fc1"
echo "crossover_hz = $&fc2"
* a save list left from the AC run stops .noise from keeping its vectors
save all
* input-referred noise, from which the model estimates the resonator's output
* noise (an estimate: ngspice has no periodic noise analysis, and its devices
* are silent in a transient); vip1 alone drives the differential input, so the
* noise referred to it is the OTA's differential input noise
noise v(op1,on1) vip1 dec 10 1k 10g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_q_noise1.txt inoise_spectrum
setplot ac1
noise v(op2,on2) vip2 dec 10 1k 10g
setplot noise3
wrdata model_q_noise2.txt inoise_spectrum
.endc
.end

korq_ota common-mode loop gain

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

**** loop gain: one OTA per load case, refresh switches static ****
* the integrating cases recharge their refresh capacitors (ch on), the holding
* cases share them; case 5 is case 1 held at 0.5 V differential output.
* The average's only DC aid obeys the refresh's DC law, avg = vocm + vcmh -
* vcm, kept within the rails as a refresh keeps it, through a 1e6 H choke,
* open at the crossover (without the clamp a false operating point with avg
* above vdd exists). The stimulus sits on the OTA's vcmh pin, the replica
* follower's gate.
.subckt duta vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb gp gn op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
bav dav 0 v = min(max(0.5*(v(op) + v(on)) + v(vcmh) - v(vcm), 0), v(vdd))
lav dav xota.avg 1e6
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - voff)
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - voff)
lsp dsp gp 1e6
lsn dsn gn 1e6
.ends duta

ib0 vdd ibias0 10u
rib0 vdd ibias0 10meg
cib0 ibias0 0 100f
xb0 ibias0 vbp0 vbpc0 vbnc0 vbn0 vcm0 vcmr0 vcmh0 vcmi0 vdd 0 korq_bias
vst1 vcmha1 vcmh0 dc 0 ac 1
xa1 vcmr0 vcmha1 vcmi0 vbp0 vbpc0 vbnc0 vbn0 vdd lo hi hi lo ga1p ga1n oa1p oa1n duta voff=0
xla1p oa1p ga1n vcm0 vcmi0 vdd 0 vcm0 load_int1
xla1n oa1n ga1p vcm0 vcmi0 vdd 0 vcm0 load_int1
vst2 vcmha2 vcmh0 dc 0 ac 1
xa2 vcmr0 vcmha2 vcmi0 vbp0 vbpc0 vbnc0 vbn0 vdd hi lo lo hi ga2p ga2n oa2p oa2n duta voff=0
xla2p oa2p ga2n vcm0 vcmi0 vdd 0 load_hold1
xla2n oa2n ga2p vcm0 vcmi0 vdd 0 load_hold1
vst3 vcmha3 vcmh0 dc 0 ac 1
xa3 vcmr0 vcmha3 vcmi0 vbp0 vbpc0 vbnc0 vbn0 vdd lo hi hi lo ga3p ga3n oa3p oa3n duta voff=0
xla3p oa3p ga3n vcm0 vcmi0 vdd 0 vcm0 load_int2
xla3n oa3n ga3p vcm0 vcmi0 vdd 0 vcm0 load_int2
vst4 vcmha4 vcmh0 dc 0 ac 1
xa4 vcmr0 vcmha4 vcmi0 vbp0 vbpc0 vbnc0 vbn0 vdd hi lo lo hi ga4p ga4n oa4p oa4n duta voff=0
xla4p oa4p ga4n vcm0 vcmi0 vdd 0 load_hold2
xla4n oa4n ga4p vcm0 vcmi0 vdd 0 load_hold2
vst5 vcmha5 vcmh0 dc 0 ac 1
xa5 vcmr0 vcmha5 vcmi0 vbp0 vbpc0 vbnc0 vbn0 vdd lo hi hi lo ga5p ga5n oa5p oa5n duta voff=0.5
xla5p oa5p ga5n vcm0 vcmi0 vdd 0 vcm0 load_int1
xla5n oa5n ga5p vcm0 vcmi0 vdd 0 vcm0 load_int1

* start the operating point near the intended state: the clamped aid still
* leaves a false root in some mismatch samples, reached by gmin stepping
.nodeset v(xa1.xota.avg)=1.0 v(oa1p)=0.9 v(oa1n)=0.9 v(xa2.xota.avg)=1.0 v(oa2p)=0.9 v(oa2n)=0.9 v(xa3.xota.avg)=1.0 v(oa3p)=0.9 v(oa3n)=0.9 v(xa4.xota.avg)=1.0 v(oa4p)=0.9 v(oa4n)=0.9 v(xa5.xota.avg)=1.0 v(oa5p)=0.9 v(oa5n)=0.9

.control
save v(xa1.xota.x) v(xa1.xota.xr) v(xa2.xota.x) v(xa2.xota.xr) v(xa3.xota.x) v(xa3.xota.xr) v(xa4.xota.x) v(xa4.xota.xr) v(xa5.xota.x) v(xa5.xota.xr)
* loop gain with the stimulus at the replica's gate: the comparison pair sees
* xr - x and the loop returns x = T (xr - x), so T = x/(xr - x); a phase
* that cph has carried past a full turn is brought back by 360 degrees
ac dec 20 1k 10g
let t1 = v(xa1.xota.x)/(v(xa1.xota.xr) - v(xa1.xota.x))
let tdb1 = db(t1)
let tpm1 = 180 + 180/pi*cph(t1)
meas ac pm1 find tpm1 when tdb1=0
if pm1 > 270
  let pm1 = pm1 - 360
end
meas ac ugf1 when tdb1=0
echo "cm_pm_deg = $&pm1"
echo "cm_ugf_hz = $&ugf1"
let t2 = v(xa2.xota.x)/(v(xa2.xota.xr) - v(xa2.xota.x))
let tdb2 = db(t2)
let tpm2 = 180 + 180/pi*cph(t2)
meas ac pm2 find tpm2 when tdb2=0
if pm2 > 270
  let pm2 = pm2 - 360
end
meas ac ugf2 when tdb2=0
echo "cm_pm_deg = $&pm2"
echo "cm_ugf_hz = $&ugf2"
let t3 = v(xa3.xota.x)/(v(xa3.xota.xr) - v(xa3.xota.x))
let tdb3 = db(t3)
let tpm3 = 180 + 180/pi*cph(t3)
meas ac pm3 find tpm3 when tdb3=0
if pm3 > 270
  let pm3 = pm3 - 360
end
meas ac ugf3 when tdb3=0
echo "cm_pm_deg = $&pm3"
echo "cm_ugf_hz = $&ugf3"
let t4 = v(xa4.xota.x)/(v(xa4.xota.xr) - v(xa4.xota.x))
let tdb4 = db(t4)
let tpm4 = 180 + 180/pi*cph(t4)
meas ac pm4 find tpm4 when tdb4=0
if pm4 > 270
  let pm4 = pm4 - 360
end
meas ac ugf4 when tdb4=0
echo "cm_pm_deg = $&pm4"
echo "cm_ugf_hz = $&ugf4"
let t5 = v(xa5.xota.x)/(v(xa5.xota.xr) - v(xa5.xota.x))
let tdb5 = db(t5)
let tpm5 = 180 + 180/pi*cph(t5)
meas ac pm5 find tpm5 when tdb5=0
if pm5 > 270
  let pm5 = pm5 - 360
end
meas ac ugf5 when tdb5=0
echo "cm_pm_deg = $&pm5"
echo "cm_ugf_hz = $&ugf5"
.endc
.end

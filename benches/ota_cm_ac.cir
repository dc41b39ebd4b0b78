korq_ota common-mode loop gain, a return ratio at two breaks

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice
.include $ROOT/spice/korq_capi.spice
.include $ROOT/spice/korq_units.spice
* korq_ota_loop, the same netlist with its loop cut, from ota_cm.py
.include korq_ota_loop.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

**** one OTA per load case, each on its own bias ****
* the integrating cases recharge their refresh capacitors (ch on), the holding
* cases share them; case 5 is case 1 held at 0.5 V differential output.
* korq_ota_loop has the gates of the common-mode sinks (MGP, MGN) on gb and
* the comparison pair's x-side gate (MC1) on xb: each case closes both
* breaks with 0 V sources, and the control section injects at one break at a
* time. The average's only DC aid obeys the refresh's DC law, avg = vocm +
* vcmh - vcm, kept within the rails as a refresh keeps it, through a 1e6 H
* choke, open at the crossover (without the clamp a false operating point
* with avg above vdd exists); the summing nodes' DC comes the same way.
.subckt duta vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb gp gn op on g gb x xb voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 g gb x xb korq_ota_loop
bav dav 0 v = min(max(0.5*(v(op) + v(on)) + v(vcmh) - v(vcm), 0), v(vdd))
lav dav xota.avg 1e6
bsp dsp 0 v = v(vcmi) - 0.5*(v(op) - v(on) - voff)
bsn dsn 0 v = v(vcmi) + 0.5*(v(op) - v(on) - voff)
lsp dsp gp 1e6
lsn dsn gn 1e6
.ends duta

* OTA1 integrating
ib1 vdd ibias1 10u
rib1 vdd ibias1 10meg
cib1 ibias1 0 100f
xb1 ibias1 vbp1 vbpc1 vbnc1 vbn1 vcm1 vcmr1 vcmh1 vcmi1 vdd 0 korq_bias
xa1 vcmr1 vcmh1 vcmi1 vbp1 vbpc1 vbnc1 vbn1 vdd lo hi hi lo gp1 gn1 op1 on1 g1 gb1 x1 xb1 duta voff=0
xlp1 op1 gn1 vcm1 vcmi1 vdd 0 vcm1 load_int1
xln1 on1 gp1 vcm1 vcmi1 vdd 0 vcm1 load_int1
vg1 gb1 g1 dc 0 ac 1
ig1 0 g1 dc 0 ac 0
vx1 xb1 x1 dc 0 ac 0
ix1 0 x1 dc 0 ac 0

* OTA1 holding
ib2 vdd ibias2 10u
rib2 vdd ibias2 10meg
cib2 ibias2 0 100f
xb2 ibias2 vbp2 vbpc2 vbnc2 vbn2 vcm2 vcmr2 vcmh2 vcmi2 vdd 0 korq_bias
xa2 vcmr2 vcmh2 vcmi2 vbp2 vbpc2 vbnc2 vbn2 vdd hi lo lo hi gp2 gn2 op2 on2 g2 gb2 x2 xb2 duta voff=0
xlp2 op2 gn2 vcm2 vcmi2 vdd 0 load_hold1
xln2 on2 gp2 vcm2 vcmi2 vdd 0 load_hold1
vg2 gb2 g2 dc 0 ac 1
ig2 0 g2 dc 0 ac 0
vx2 xb2 x2 dc 0 ac 0
ix2 0 x2 dc 0 ac 0

* OTA2 integrating
ib3 vdd ibias3 10u
rib3 vdd ibias3 10meg
cib3 ibias3 0 100f
xb3 ibias3 vbp3 vbpc3 vbnc3 vbn3 vcm3 vcmr3 vcmh3 vcmi3 vdd 0 korq_bias
xa3 vcmr3 vcmh3 vcmi3 vbp3 vbpc3 vbnc3 vbn3 vdd lo hi hi lo gp3 gn3 op3 on3 g3 gb3 x3 xb3 duta voff=0
xlp3 op3 gn3 vcm3 vcmi3 vdd 0 vcm3 load_int2
xln3 on3 gp3 vcm3 vcmi3 vdd 0 vcm3 load_int2
vg3 gb3 g3 dc 0 ac 1
ig3 0 g3 dc 0 ac 0
vx3 xb3 x3 dc 0 ac 0
ix3 0 x3 dc 0 ac 0

* OTA2 holding
ib4 vdd ibias4 10u
rib4 vdd ibias4 10meg
cib4 ibias4 0 100f
xb4 ibias4 vbp4 vbpc4 vbnc4 vbn4 vcm4 vcmr4 vcmh4 vcmi4 vdd 0 korq_bias
xa4 vcmr4 vcmh4 vcmi4 vbp4 vbpc4 vbnc4 vbn4 vdd hi lo lo hi gp4 gn4 op4 on4 g4 gb4 x4 xb4 duta voff=0
xlp4 op4 gn4 vcm4 vcmi4 vdd 0 load_hold2
xln4 on4 gp4 vcm4 vcmi4 vdd 0 load_hold2
xt4 op4 on4 vcmr4 vdd 0 load_hold2_ties
vg4 gb4 g4 dc 0 ac 1
ig4 0 g4 dc 0 ac 0
vx4 xb4 x4 dc 0 ac 0
ix4 0 x4 dc 0 ac 0

* OTA1 integrating, 0.5 V differential
ib5 vdd ibias5 10u
rib5 vdd ibias5 10meg
cib5 ibias5 0 100f
xb5 ibias5 vbp5 vbpc5 vbnc5 vbn5 vcm5 vcmr5 vcmh5 vcmi5 vdd 0 korq_bias
xa5 vcmr5 vcmh5 vcmi5 vbp5 vbpc5 vbnc5 vbn5 vdd lo hi hi lo gp5 gn5 op5 on5 g5 gb5 x5 xb5 duta voff=0.5
xlp5 op5 gn5 vcm5 vcmi5 vdd 0 vcm5 load_int1
xln5 on5 gp5 vcm5 vcmi5 vdd 0 vcm5 load_int1
vg5 gb5 g5 dc 0 ac 1
ig5 0 g5 dc 0 ac 0
vx5 xb5 x5 dc 0 ac 0
ix5 0 x5 dc 0 ac 0

* start the operating point near the intended state: the clamped aid still
* leaves a false root in some mismatch samples, reached by gmin stepping
.nodeset v(xa1.xota.avg)=1.0 v(op1)=0.9 v(on1)=0.9 v(xa2.xota.avg)=1.0 v(op2)=0.9 v(on2)=0.9 v(xa3.xota.avg)=1.0 v(op3)=0.9 v(on3)=0.9 v(xa4.xota.avg)=1.0 v(op4)=0.9 v(on4)=0.9 v(xa5.xota.avg)=1.0 v(op5)=0.9 v(on5)=0.9

.control
save v(g1) v(gb1) i(vg1) v(x1) v(xb1) i(vx1) v(g2) v(gb2) i(vg2) v(x2) v(xb2) i(vx2) v(g3) v(gb3) i(vg3) v(x3) v(xb3) i(vx3) v(g4) v(gb4) i(vg4) v(x4) v(xb4) i(vx4) v(g5) v(gb5) i(vg5) v(x5) v(xb5) i(vx5)
* at g: a voltage, then a current; at x: the same
ac dec 40 10k 10g
alter vg1 acmag=0
alter ig1 acmag=1
alter vg2 acmag=0
alter ig2 acmag=1
alter vg3 acmag=0
alter ig3 acmag=1
alter vg4 acmag=0
alter ig4 acmag=1
alter vg5 acmag=0
alter ig5 acmag=1
ac dec 40 10k 10g
alter ig1 acmag=0
alter vx1 acmag=1
alter ig2 acmag=0
alter vx2 acmag=1
alter ig3 acmag=0
alter vx3 acmag=1
alter ig4 acmag=0
alter vx4 acmag=1
alter ig5 acmag=0
alter vx5 acmag=1
ac dec 40 10k 10g
alter vx1 acmag=0
alter ix1 acmag=1
alter vx2 acmag=0
alter ix2 acmag=1
alter vx3 acmag=0
alter ix3 acmag=1
alter vx4 acmag=0
alter ix4 acmag=1
alter vx5 acmag=0
alter ix5 acmag=1
ac dec 40 10k 10g
* every response as its real and imaginary parts, case by case
let g1_v_re = real(ac1.v(g1))
let g1_v_im = imag(ac1.v(g1))
let g1_vb_re = real(ac1.v(gb1))
let g1_vb_im = imag(ac1.v(gb1))
let g1_i_re = real(ac2.i(vg1))
let g1_i_im = imag(ac2.i(vg1))
let x1_v_re = real(ac3.v(x1))
let x1_v_im = imag(ac3.v(x1))
let x1_vb_re = real(ac3.v(xb1))
let x1_vb_im = imag(ac3.v(xb1))
let x1_i_re = real(ac4.i(vx1))
let x1_i_im = imag(ac4.i(vx1))
let g2_v_re = real(ac1.v(g2))
let g2_v_im = imag(ac1.v(g2))
let g2_vb_re = real(ac1.v(gb2))
let g2_vb_im = imag(ac1.v(gb2))
let g2_i_re = real(ac2.i(vg2))
let g2_i_im = imag(ac2.i(vg2))
let x2_v_re = real(ac3.v(x2))
let x2_v_im = imag(ac3.v(x2))
let x2_vb_re = real(ac3.v(xb2))
let x2_vb_im = imag(ac3.v(xb2))
let x2_i_re = real(ac4.i(vx2))
let x2_i_im = imag(ac4.i(vx2))
let g3_v_re = real(ac1.v(g3))
let g3_v_im = imag(ac1.v(g3))
let g3_vb_re = real(ac1.v(gb3))
let g3_vb_im = imag(ac1.v(gb3))
let g3_i_re = real(ac2.i(vg3))
let g3_i_im = imag(ac2.i(vg3))
let x3_v_re = real(ac3.v(x3))
let x3_v_im = imag(ac3.v(x3))
let x3_vb_re = real(ac3.v(xb3))
let x3_vb_im = imag(ac3.v(xb3))
let x3_i_re = real(ac4.i(vx3))
let x3_i_im = imag(ac4.i(vx3))
let g4_v_re = real(ac1.v(g4))
let g4_v_im = imag(ac1.v(g4))
let g4_vb_re = real(ac1.v(gb4))
let g4_vb_im = imag(ac1.v(gb4))
let g4_i_re = real(ac2.i(vg4))
let g4_i_im = imag(ac2.i(vg4))
let x4_v_re = real(ac3.v(x4))
let x4_v_im = imag(ac3.v(x4))
let x4_vb_re = real(ac3.v(xb4))
let x4_vb_im = imag(ac3.v(xb4))
let x4_i_re = real(ac4.i(vx4))
let x4_i_im = imag(ac4.i(vx4))
let g5_v_re = real(ac1.v(g5))
let g5_v_im = imag(ac1.v(g5))
let g5_vb_re = real(ac1.v(gb5))
let g5_vb_im = imag(ac1.v(gb5))
let g5_i_re = real(ac2.i(vg5))
let g5_i_im = imag(ac2.i(vg5))
let x5_v_re = real(ac3.v(x5))
let x5_v_im = imag(ac3.v(x5))
let x5_vb_re = real(ac3.v(xb5))
let x5_vb_im = imag(ac3.v(xb5))
let x5_i_re = real(ac4.i(vx5))
let x5_i_im = imag(ac4.i(vx5))
set wr_singlescale
set wr_vecnames
wrdata cm_loop.txt g1_v_re g1_v_im g1_vb_re g1_vb_im g1_i_re g1_i_im x1_v_re x1_v_im x1_vb_re x1_vb_im x1_i_re x1_i_im g2_v_re g2_v_im g2_vb_re g2_vb_im g2_i_re g2_i_im x2_v_re x2_v_im x2_vb_re x2_vb_im x2_i_re x2_i_im g3_v_re g3_v_im g3_vb_re g3_vb_im g3_i_re g3_i_im x3_v_re x3_v_im x3_vb_re x3_vb_im x3_i_re x3_i_im g4_v_re g4_v_im g4_vb_re g4_vb_im g4_i_re g4_i_im x4_v_re x4_v_im x4_vb_re x4_vb_im x4_i_re x4_i_im g5_v_re g5_v_im g5_vb_re g5_vb_im g5_i_re g5_i_im x5_v_re x5_v_im x5_vb_re x5_vb_im x5_i_re x5_i_im
.endc
.end

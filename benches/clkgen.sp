korq_clkgen non-overlap, delay, window and supply current with the switch load
.param tper = {1/fclk}

* supplies: clock generator alone on vddc
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vlo vlo 0 0.5
vhi vhi 0 1.4
vcmi vcmi 0 0.25

* bench clock, 1 ns edges through 200 ohm
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tper/2-1n} {tper})
rclk clks clk 200

* rst low through 1 kohm: the refresh clocks follow phi1 and phi2
vrst rst_src 0 0
rrst rst_src rst 1k
xdut clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vddc 0 korq_clkgen

* refresh switch gates of both OTAs on each refresh clock: 4 x 2 um NMOS or
* 2 x 1 um PMOS fingers in each OTA
xr1n vcmi r1 vcmi 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xr1p vhi r1b vhi vddl sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.32 pd=36.64 ps=36.64
xr2n vcmi r2 vcmi 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xr2p vhi r2b vhi vddl sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.32 pd=36.64 ps=36.64
cwr1 r1 0 30f
cwr1b r1b 0 30f
cwr2 r2 0 30f
cwr2b r2b 0 30f

* bottom-plate gates, both sides of the filter (Cin, Ca, Cq, Cb) and the next
* stage's input branch (122 um, on each phase), one side at each end of the signal range
xl1a vlo vlo phi1d phi1db vddl 0 korq_tg wn=122 wp=122
xl1b vhi vhi phi1d phi1db vddl 0 korq_tg wn=122 wp=122
xl1c vlo vlo phi1d phi1db vddl 0 korq_tg wn=343 wp=343
xl1d vhi vhi phi1d phi1db vddl 0 korq_tg wn=343 wp=343
xl1e vlo vlo phi1d phi1db vddl 0 korq_tg wn=47 wp=47
xl1f vhi vhi phi1d phi1db vddl 0 korq_tg wn=47 wp=47
xl1g vlo vlo phi1d phi1db vddl 0 korq_tg wn=99 wp=99
xl1h vhi vhi phi1d phi1db vddl 0 korq_tg wn=99 wp=99
xl1i vlo vlo phi1d phi1db vddl 0 korq_tg wn=122 wp=122
xl1j vhi vhi phi1d phi1db vddl 0 korq_tg wn=122 wp=122
xl2a vlo vlo phi2d phi2db vddl 0 korq_tg wn=122 wp=122
xl2b vhi vhi phi2d phi2db vddl 0 korq_tg wn=122 wp=122
xl2c vlo vlo phi2d phi2db vddl 0 korq_tg wn=343 wp=343
xl2d vhi vhi phi2d phi2db vddl 0 korq_tg wn=343 wp=343
xl2e vlo vlo phi2d phi2db vddl 0 korq_tg wn=47 wp=47
xl2f vhi vhi phi2d phi2db vddl 0 korq_tg wn=47 wp=47
xl2g vlo vlo phi2d phi2db vddl 0 korq_tg wn=99 wp=99
xl2h vhi vhi phi2d phi2db vddl 0 korq_tg wn=99 wp=99
xl2i vlo vlo phi2d phi2db vddl 0 korq_tg wn=122 wp=122
xl2j vhi vhi phi2d phi2db vddl 0 korq_tg wn=122 wp=122

* top-plate NMOS switches at vcmi, 48 um a phase (2 x 10 um and 2 x 4 um in
* the filter, 2 x 10 um in the next stage)
xs1 vcmi phi1 vcmi 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xs2 vcmi phi2 vcmi 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* wire estimate, 100 fF a clock line, 10 fF on the unused complements
cw1 phi1 0 100f
cw1d phi1d 0 100f
cw1db phi1db 0 100f
cw2 phi2 0 100f
cw2d phi2d 0 100f
cw2db phi2db 0 100f
cw1b phi1b 0 10f
cw2b phi2b 0 10f

.tran 20p {6*tper}

.control
run
let half = 0.5 * v(vddc)[0]
let lo = 0.1 * v(vddc)[0]
let hi = 0.9 * v(vddc)[0]

* reference: third rising clock edge, after start-up
meas tran t0 when v(clk)=$&half rise=3

* phase edges at 50 %
meas tran t1f when v(phi1)=$&half fall=1 td=$&t0
meas tran t2r when v(phi2)=$&half rise=1 td=$&t1f
meas tran t2f when v(phi2)=$&half fall=1 td=$&t2r
meas tran t1r when v(phi1)=$&half rise=1 td=$&t2f
meas tran t1f2 when v(phi1)=$&half fall=1 td=$&t1r

* delayed phases, searched from 5 ns before the top-plate edge so a lead shows as negative
let s1 = t1f - 5e-9
let s2 = t2f - 5e-9
meas tran t1df when v(phi1d)=$&half fall=1 td=$&s1
meas tran t2df when v(phi2d)=$&half fall=1 td=$&s2
meas tran t1dbr when v(phi1db)=$&half rise=1 td=$&s1
meas tran t2dbr when v(phi2db)=$&half rise=1 td=$&s2
let s3 = t1r - 5e-9
let s4 = t2r - 5e-9
meas tran t1dr when v(phi1d)=$&half rise=1 td=$&s3
meas tran t2dr when v(phi2d)=$&half rise=1 td=$&s4
meas tran t1dbf when v(phi1db)=$&half fall=1 td=$&s3
meas tran t2dbf when v(phi2db)=$&half fall=1 td=$&s4
meas tran t1br when v(phi1b)=$&half rise=1 td=$&s1
meas tran t1bf when v(phi1b)=$&half fall=1 td=$&s3

* refresh clocks at the phase ends: r1 falls with phi1, r1b rises with it
meas tran tr1f when v(r1)=$&half fall=1 td=$&s1
meas tran tr1br when v(r1b)=$&half rise=1 td=$&s1
meas tran tr2f when v(r2)=$&half fall=1 td=$&s2
meas tran tr2br when v(r2b)=$&half rise=1 td=$&s2

* 10-90 % edges at the heavy loads
meas tran e1dr trig v(phi1d) val=$&lo rise=1 td=$&s3 targ v(phi1d) val=$&hi rise=1 td=$&s3
meas tran e1df trig v(phi1d) val=$&hi fall=1 td=$&s1 targ v(phi1d) val=$&lo fall=1 td=$&s1
meas tran e1dbr trig v(phi1db) val=$&lo rise=1 td=$&s1 targ v(phi1db) val=$&hi rise=1 td=$&s1
meas tran e1dbf trig v(phi1db) val=$&hi fall=1 td=$&s3 targ v(phi1db) val=$&lo fall=1 td=$&s3
meas tran e2dr trig v(phi2d) val=$&lo rise=1 td=$&s4 targ v(phi2d) val=$&hi rise=1 td=$&s4
meas tran e2df trig v(phi2d) val=$&hi fall=1 td=$&s2 targ v(phi2d) val=$&lo fall=1 td=$&s2
meas tran e2dbr trig v(phi2db) val=$&lo rise=1 td=$&s2 targ v(phi2db) val=$&hi rise=1 td=$&s2
meas tran e2dbf trig v(phi2db) val=$&hi fall=1 td=$&s4 targ v(phi2db) val=$&lo fall=1 td=$&s4

* supply current over two periods
meas tran t0b when v(clk)=$&half rise=5
meas tran iavg avg i(vddc) from=$&t0 to=$&t0b

let gap12 = (t2r - t1f) * 1e9
let gap21 = (t1r - t2f) * 1e9
let gv = vector(2)
let gv[0] = gap12
let gv[1] = gap21
let gap = vecmin(gv)
let gapd12 = (t2r - t1df) * 1e9
let gapd21 = (t1r - t2df) * 1e9
let gdv = vector(2)
let gdv[0] = gapd12
let gdv[1] = gapd21
let gapd = vecmin(gdv)
let delay1 = (t1df - t1f) * 1e9
let delay2 = (t2df - t2f) * 1e9
let win1 = (t1f2 - t1r) * 1e9
let win2 = (t2f - t2r) * 1e9
let sk = vector(6)
let sk[0] = abs(t1dbr - t1df)
let sk[1] = abs(t1dbf - t1dr)
let sk[2] = abs(t2dbr - t2df)
let sk[3] = abs(t2dbf - t2dr)
let sk[4] = abs(t1br - t1f)
let sk[5] = abs(t1bf - t1r)
let skew = vecmax(sk) * 1e9
let ed = vector(8)
let ed[0] = e1dr
let ed[1] = e1df
let ed[2] = e1dbr
let ed[3] = e1dbf
let ed[4] = e2dr
let ed[5] = e2df
let ed[6] = e2dbr
let ed[7] = e2dbf
let edge = vecmax(ed) * 1e9
let idd = -iavg * 1e6
let rsk = vector(2)
let rsk[0] = abs(tr1br - tr1f)
let rsk[1] = abs(tr2br - tr2f)
let rskew = vecmax(rsk) * 1e9
let rl = vector(2)
let rl[0] = t1df - tr1f
let rl[1] = t2df - tr2f
let rlead = vecmin(rl) * 1e9

echo "gap_ns = $&gap"
echo "gap_phi1_phi2_ns = $&gap12"
echo "gap_phi2_phi1_ns = $&gap21"
echo "gap_bottom_ns = $&gapd"
echo "delay_phi1_ns = $&delay1"
echo "delay_phi2_ns = $&delay2"
echo "window_phi1_ns = $&win1"
echo "window_phi2_ns = $&win2"
echo "skew_max_ns = $&skew"
echo "edge_max_ns = $&edge"
echo "idd_clk_ua = $&idd"
echo "refresh_skew_ns = $&rskew"
echo "refresh_lead_ns = $&rlead"
.endc
.end

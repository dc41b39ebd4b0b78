korq_ota output common mode with the refresh clocked

.include $ROOT/benches/ota_loads.inc
* the bias, clocks and switches around the OTA, as schematics; the OTA
* itself comes from signoff's netlist (extracted where it is drawn)
.include $ROOT/spice/korq_bias.spice
.include $ROOT/spice/korq_tg.spice
.include $ROOT/spice/korq_clkgen.spice

* supply and bias
* Gear integration and a junction gmin of 1e-13 S, as in ota_cm_tran.cir:
* with the defaults the first time steps of this deck stalled on a bias node
* at some corners. reltol stays at its default: 1e-4 took 1.8 times the
* CPU and moved vocm_v by 0.11 mV and cm_sense_err_mv by 0.11 mV at most
* over the four corners (design notes, "Fifth landing: CI time")
.option method=gear gmin=1e-13
vdd vdd 0 {vdd}

* each OTA has its own bias, as in ota_cm_tran.cir
ib0 vdd ibias0 10u
rib0 vdd ibias0 10meg
cib0 ibias0 0 100f
xb0 ibias0 vbp0 vbpc0 vbnc0 vbn0 vcm0 vcmr0 vcmh0 vcmi0 vdd 0 korq_bias
ib5 vdd ibias5 10u
rib5 vdd ibias5 10meg
cib5 ibias5 0 100f
xb5 ibias5 vbp5 vbpc5 vbnc5 vbn5 vcm5 vcmr5 vcmh5 vcmi5 vdd 0 korq_bias

* output common mode with the refresh clocked, at zero signal and at 0.5 V
* differential output, OTA1's integrating load; the refresh clocks come from
* korq_clkgen, its clock through 200 ohm with 1 ns edges, and its rst (held
* for the first 2 clocks, as the filter's reset holds both refresh phases on)
* through 1 kohm. ota_ac runs the deck so for a few clocks and then plays the
* phases back, repeating their last period (korq.replay)
.subckt dutt vcm vcmh vcmi vbp vbpc vbnc vbn vdd sh shb ch chb rt rtb op on voff=0
xota gp gn op on vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd 0 korq_ota
* reset as in the filter: the summing nodes held at vcmi by 2 um NMOS
* switches, and the outputs tied by 40 um gates, here to vcmr +- voff/2 so
* that the full-swing case starts at its differential level; after release
* the integrating capacitors hold that level
xrgp gp rt vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgn gn rt vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtp tp vcm {voff/2}
vtn tn vcm {-voff/2}
xtp op tp rt rtb vdd 0 korq_tg wn=40 wp=40
xtn on tn rt rtb vdd 0 korq_tg wn=40 wp=40
xlp op gn vcm vcmi vdd 0 vcm load_int1
xln on gp vcm vcmi vdd 0 vcm load_int1
.ends dutt

* the clock period as a node, for the measures
vtper tper 0 {1/fclk}
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} {2/fclk} {vdd} {2/fclk+1n} 0)
rrst rst_src rst 1k
xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd 0 korq_clkgen
* the tie's gate drive, the same reset through 1 kohm
vrt rt_src 0 pwl(0 {vdd} {2/fclk} {vdd} {2/fclk+1n} 0)
rrt rt_src rt 1k
vrtb rtb_src 0 pwl(0 0 {2/fclk} 0 {2/fclk+1n} {vdd})
rrtb rtb_src rtb 1k
xt0 vcmr0 vcmh0 vcmi0 vbp0 vbpc0 vbnc0 vbn0 vdd r1 r1b r2 r2b rt rtb opt0 ont0 dutt voff=0
xt5 vcmr5 vcmh5 vcmi5 vbp5 vbpc5 vbnc5 vbn5 vdd r1 r1b r2 r2b rt rtb opt5 ont5 dutt voff=0.5

* a 0.5 ns largest step: 0.1 ns moved no figure by more than 0.2% (design
* notes, "Fifth landing: CI time")
.tran 0.5n 3u

.control
save v(vcm0) v(vcmh0) v(vcm5) v(vcmh5) v(opt0) v(ont0) v(opt5) v(ont5) v(xt0.xota.avg) v(xt5.xota.avg) v(xt0.xota.x) v(phi1) v(tper)
run
let tper = v(tper)[0]
* refresh clocked: 2 clocks of reset, then 22 clocks; the common mode is read
* 1 ns before the last four ends of phi1 (OTA1 shares on phi1), where the
* filter samples it
meas tran tend when v(phi1)=0.9 fall=last
let tr1 = tend - 1n
let tr0 = tend - 3*tper - 1n
let cmt0 = (v(opt0) + v(ont0))/2
let cmt5 = (v(opt5) + v(ont5))/2
let ert0 = v(xt0.xota.avg) - cmt0 - (v(vcmh0) - v(vcm0))
let ert5 = v(xt5.xota.avg) - cmt5 - (v(vcmh5) - v(vcm5))
meas tran vocm0 find cmt0 at=tr1
meas tran vocm0a find cmt0 at=tr0
meas tran vocm5 find cmt5 at=tr1
meas tran vocm5a find cmt5 at=tr0
meas tran err0 find ert0 at=tr1
meas tran err5 find ert5 at=tr1
meas tran xt0 find v(xt0.xota.x) at=tr1
echo "vocm_v = $&vocm0"
echo "vocm_v = $&vocm5"
let drift0 = abs(vocm0 - vocm0a)*1e3
let drift5 = abs(vocm5 - vocm5a)*1e3
echo "vocm_drift_mv = $&drift0"
echo "vocm_drift_mv = $&drift5"
let e0 = err0*1e3
let e5 = err5*1e3
echo "cm_sense_err_mv = $&e0"
echo "cm_sense_err_mv = $&e5"
echo "x_clocked_v = $&xt0"
.endc
.end

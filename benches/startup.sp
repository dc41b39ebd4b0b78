korq power-up with a 1 us supply ramp, against the settled operating state
.include $ROOT/spice/korq_top.spice
.param q_code=8 f_code=4
.include $ROOT/benches/korq_fixture.inc
.include $ROOT/benches/korq_trim_pins.inc

* supply and bias current ramp together from zero in the power-up run
* (ramp_from = 0); the reference run starts from the operating point with
* both already at their final values (ramp_from = 1)
.param ramp_from=0
vdd vdd 0 pwl(0 {ramp_from*vdd} 1u {vdd})
iib vdd ibias pwl(0 {ramp_from*10u} 1u 10u)
rib vdd ibias 10meg

* power-up run: no reset. Reference run: rst and rcm (the forced refresh)
* held for the first 1 us, so that its operating point converges (without
* them ngspice falls back to a transient operating point), then released;
* each pin is driven through 1 kohm, as every control pin
vrst rst_src 0 pwl(0 {ramp_from*vdd} 1u {ramp_from*vdd} 1.001u 0)
rrst rst_src rst 1k
vrcm rcm_src 0 pwl(0 {ramp_from*vdd} 1u {ramp_from*vdd} 1.001u 0)
rrcm rcm_src rcm 1k
vinp_src vip vcm_in 0
vinn_src vin vcm_in 0

.control
save v(voutp) v(voutn) v(xtop.v2p) v(xtop.v2n) v(xtop.phi2)
set wr_singlescale
set wr_vecnames
* power-up from nothing: every node at zero; a 1 ns largest step (0.5 ns
* gave the same t_ready_us at the four corners, design notes, "Fifth landing: CI time")
tran 1n 8u uic
wrdata startup.txt v(voutp) v(voutn) v(xtop.v2p) v(xtop.v2n) v(xtop.phi2)
* reference: the same circuit settled from its operating point, clock running
alterparam ramp_from=1
reset
tran 1n 8u
wrdata reference.txt v(voutp) v(voutn) v(xtop.v2p) v(xtop.v2n) v(xtop.phi2)
.endc
.end

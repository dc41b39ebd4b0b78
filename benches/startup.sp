korq power-up with a 1 us supply ramp
.include spice/korq_top.spice
.param q_code=8 f_code=4
.include benches/korq_fixture.inc

* supply and bias current ramp together from zero
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1u 10u)
rib vdd ibias 10meg

* no reset, input held at the common mode
vrst rst 0 0
vinp_src vip vcm_in 0
vinn_src vin vcm_in 0

.save v(voutp) v(voutn) v(xtop.v2p) v(xtop.v2n) v(xtop.phi2)
.tran 0.5n 8u uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(voutp) v(voutn) v(xtop.v2p) v(xtop.v2n) v(xtop.phi2)
.endc
.end

korq supply current with the 8 MHz clock running
.include $ROOT/spice/korq_top.spice
.param q_code=8 f_code=4
.include $ROOT/benches/korq_fixture.inc
.include $ROOT/benches/korq_trim_pins.inc

* supply and bias current
vdd vdd 0 {vdd}
iib vdd ibias 10u
rib vdd ibias 10meg

* no reset (the pin through 1 kohm, as every control pin), input held at the common mode
vrst rst_src 0 0
rrst rst_src rst 1k
vrcm rcm_src 0 0
rrcm rcm_src rcm 1k
vinp_src vip vcm_in 0
vinn_src vin vcm_in 0

.save i(vdd)
.tran 0.5n 3u
.control
run
* average over 16 clocks once the bias and the loops have settled; i(vdd)
* includes the 10 uA bias current (drawn from vdd), not the bench clock source
meas tran idd_avg avg i(vdd) from=1u to=3u
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end

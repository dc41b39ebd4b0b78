korq supply current with the 8 MHz clock running
.include $ROOT/spice/korq_top.spice
.param q_code=8 f_code=4
.include $ROOT/benches/korq_fixture.inc

* supply and bias current
vdd vdd 0 {vdd}
iib vdd ibias 10u
rib vdd ibias 10meg

* no reset, input held at the common mode
vrst rst 0 0
vinp_src vip vcm_in 0
vinn_src vin vcm_in 0

.save i(vdd)
.tran 0.5n 3u
.control
run
* average over 16 clocks once the bias and the loops have settled
meas tran idd_avg avg i(vdd) from=1u to=3u
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end

korq_bias operating point: references and bias current
* 10 uA into ibias with 10 Mohm in parallel, as the filter's bench drives it

vdd vdd 0 {vdd}
iib vdd ibias 10u
rib vdd ibias 10meg
xbias ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd 0 korq_bias

.control
op
let vcm_v = v(vcm)
let vcmi_v = v(vcmi)
let vcmh_v = v(vcmh)
let vcmr_err_mv = (v(vcmr) - v(vcm))*1e3
let delta_v = v(vcmh) - v(vcm)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbnc_v = v(vbnc)
let vbn_v = v(vbn)
let idd_bias_ua = -i(vdd)*1e6
echo "vcm_v = $&vcm_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmh_v = $&vcmh_v"
echo "vcmr_err_mv = $&vcmr_err_mv"
echo "delta_v = $&delta_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_v = $&vbn_v"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end

korq_tg worst on-resistance over 0.5 to 1.4 V, four design sizes
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* sweep the common terminal, 1 mV across each gate
va a 0 0.95
vcin bcin a 0.001
vca bca a 0.001
vcq bcq a 0.001
vcb bcb a 0.001

* input branch Cin 0.8 pF
xcin a bcin en enb vdd 0 korq_tg wn=122 wp=122
* feedback branch Ca 2.25 pF
xca a bca en enb vdd 0 korq_tg wn=343 wp=343
* damping branch Cq 0.31 pF
xcq a bcq en enb vdd 0 korq_tg wn=47 wp=47
* second integrator input Cb 0.65 pF
xcb a bcb en enb vdd 0 korq_tg wn=99 wp=99

.control
dc va 0.5 1.4 0.005
let rcin = 0.001/abs(i(vcin))
let rca = 0.001/abs(i(vca))
let rcq = 0.001/abs(i(vcq))
let rcb = 0.001/abs(i(vcb))
meas dc ron_max_cin_ohm max rcin
meas dc ron_max_ca_ohm max rca
meas dc ron_max_cq_ohm max rcq
meas dc ron_max_cb_ohm max rcb

* scale by each branch capacitance (pF, so ohm * pF / 1000 gives ns)
let rc_max_cin_ns = ron_max_cin_ohm * 0.8 / 1000
let rc_max_ca_ns = ron_max_ca_ohm * 2.25 / 1000
let rc_max_cq_ns = ron_max_cq_ohm * 0.31 / 1000
let rc_max_cb_ns = ron_max_cb_ohm * 0.65 / 1000
echo "rc_max_cin_ns = $&rc_max_cin_ns"
echo "rc_max_ca_ns = $&rc_max_ca_ns"
echo "rc_max_cq_ns = $&rc_max_cq_ns"
echo "rc_max_cb_ns = $&rc_max_cb_ns"
.endc
.end

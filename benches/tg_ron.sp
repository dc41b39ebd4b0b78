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

* korq_ota's refresh gates, each PMOS in its well at vcmh, which stays within
* about 0.1 V of every node it switches (its well is the swept node here):
* the share path, a 2 um output-side gate and a 1 um avg-side gate in
* series, and the charge path, a 2 um vcm-side and a 1 um vcmh-side gate
vsh bsh a 0.001
xsho1 a vdd sh1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsho2 a 0 sh1 a sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
xsha1 sh1 vdd bsh 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.42 pd=1.84 ps=3.68
xsha2 sh1 0 bsh a sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.42 pd=1.84 ps=3.68
vch bch a 0.001
xcho1 a vdd ch1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcho2 a 0 ch1 a sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xchh1 ch1 vdd bch 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xchh2 ch1 0 bch a sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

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

* refresh paths against Cs (6.5 um MIM, 0.09 pF) over 0.8 to 1.1 V, the
* outputs' common mode and vcmh with a 0.1 V disturbance
let rsh = 0.001/abs(i(vsh))
let rch = 0.001/abs(i(vch))
meas dc ron_share_ohm max rsh from=0.8 to=1.1
meas dc ron_charge_ohm max rch from=0.8 to=1.1
let rc_share_ns = ron_share_ohm * 0.09 / 1000
let rc_charge_ns = ron_charge_ohm * 0.09 / 1000
echo "rc_share_ns = $&rc_share_ns"
echo "rc_charge_ns = $&rc_charge_ns"
.endc
.end

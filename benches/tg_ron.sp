korq_tg worst on-resistance over 0.5 to 1.4 V, four design sizes, and korq_ota's refresh gates over their own ranges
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

* bias and references at the corner, fed as in the filter; at ss_hot and
* ff_hot every sweep point falls back to gmin stepping, which korq_bias's
* operating point needs there
ib vdd ibias 10u
rib vdd ibias 10meg
cib ibias 0 100f
xb ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd 0 korq_bias

* korq_ota's refresh gates, each alone with 1 mV across it, every PMOS in its
* n-well at vcmh as drawn; each gate's node is its reference plus a swept
* offset (the loop of probe and gate closes on itself, so only the junctions
* draw on the bias nodes)
* share phase, output-side gate (outp to sp) about vcm
vso no vcm 0
vpo po no 0.001
xsn no vdd po 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp no 0 po vcmh sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
* share phase, avg-side gate (avg to ap) about vcmh
vsa na vcmh 0
vpa pa na 0.001
xan na vdd pa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.42 pd=1.84 ps=3.68
xap na 0 pa vcmh sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.42 pd=1.84 ps=3.68
* charge phase, vcm-side gate (vcm pin, on vcmr in the filter, to sp)
vsc nc vcmr 0
vpc pc nc 0.001
xcn nc vdd pc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp nc 0 pc vcmh sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* charge phase, vcmh-side gate (vcmh to ap)
vsh nh vcmh 0
vph ph nh 0.001
xhn nh vdd ph 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhp nh 0 ph vcmh sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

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

* refresh gates against Cs (6.5 um MIM, 0.09 pF), each over its own range:
* output side vcm +- 0.4 V (0.3 V swing, 0.1 V disturbance), the others
* their reference +- 0.1 V
dc vso -0.4 0.4 0.004
let rpo = 0.001/abs(i(vpo))
meas dc ron_share_out_ohm max rpo
set pshare = $curplot
dc vsa -0.1 0.1 0.002
let rpa = 0.001/abs(i(vpa))
meas dc ron_share_avg_ohm max rpa
let rc_share_ns = ({$pshare}.ron_share_out_ohm + ron_share_avg_ohm) * 0.09 / 1000
echo "rc_share_ns = $&rc_share_ns"
dc vsc -0.1 0.1 0.002
let rpc = 0.001/abs(i(vpc))
meas dc ron_charge_vcm_ohm max rpc
set pcharge = $curplot
dc vsh -0.1 0.1 0.002
let rph = 0.001/abs(i(vph))
meas dc ron_charge_vcmh_ohm max rph
let rc_charge_ns = ({$pcharge}.ron_charge_vcm_ohm + ron_charge_vcmh_ohm) * 0.09 / 1000
echo "rc_charge_ns = $&rc_charge_ns"
.endc
.end

* Korq OTA bench loads: the filter's feedback factor and load for each OTA
* in each phase, with real korq_tg switches and MIM capacitors at the mid trim
* codes (CI1 4.0 pF, CI2 2.4 pF, Cin 0.8 pF, Ca 2.25 pF, Cq 0.31 pF,
* Cb 0.65 pF); OTA2's holding load takes korq_capi, korq_ca and korq_cb as
* korq_top does. Ports: out (the OTA output), sum (its summing node), vcm, vcmi,
* vdd, vss; the integrating loads add drv, the node to which the integrating
* phase returns the bottom plates of the input branches (vcm in the filter;
* ota_settle steps it). Included by ota_ac, ota_cm and ota_settle.

* OTA1 integrating (phi2): CI1 + Cq feedback, Cin, Ca and the top switch on the summing node, Cb and the next stage on the output
* drv is vcm in the filter: the phi2 switches of Cin and Ca return their bottom plates to it; ota_settle steps it
.subckt load_int1 out sum vcm vcmi vdd vss drv
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XTOP sum vdd t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST t1 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCIN t1 bin sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTIN1 bin drv vdd vss vdd vss korq_tg wn=122 wp=122
XTIN2 bin vcm vss vdd vdd vss korq_tg wn=122 wp=122
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XTA1 ba drv vdd vss vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm vss vdd vdd vss korq_tg wn=343 wp=343
XCQ t1 bq sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XTQ1 bq out vdd vss vdd vss korq_tg wn=47 wp=47
XTQ2 bq vcm vss vdd vdd vss korq_tg wn=47 wp=47
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb out vdd vss vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm vss vdd vdd vss korq_tg wn=99 wp=99
XT2R t2 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2S t2 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTN1 out nx vss vdd vdd vss korq_tg wn=122 wp=122
XTN2 nx vcm vdd vss vdd vss korq_tg wn=122 wp=122
XCN tn nx sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTNR tn vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load_int1

* OTA1 holding (phi1): CI1 only, the next stage's input branch on the output
.subckt load_hold1 out sum vcm vcmi vdd vss
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XTOP sum vss t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST t1 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCIN t1 bin sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTIN1 bin vcm vss vdd vdd vss korq_tg wn=122 wp=122
XTIN2 bin vcm vdd vss vdd vss korq_tg wn=122 wp=122
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XTA1 ba vcm vss vdd vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm vdd vss vdd vss korq_tg wn=343 wp=343
XCQ t1 bq sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XTQ1 bq out vss vdd vdd vss korq_tg wn=47 wp=47
XTQ2 bq vcm vdd vss vdd vss korq_tg wn=47 wp=47
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb out vss vdd vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm vdd vss vdd vss korq_tg wn=99 wp=99
XT2R t2 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2S t2 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTN1 out nx vdd vss vdd vss korq_tg wn=122 wp=122
XTN2 nx vcm vss vdd vdd vss korq_tg wn=122 wp=122
XCN tn nx sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTNR tn vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load_hold1

* OTA2 integrating (phi1): CI2 feedback, Cb on the summing node, Ca sampling the output
* drv is vcm in the filter: the phi1 switch of Cb returns its bottom plate to it; the bench steps it
.subckt load_int2 out sum vcm vcmi vdd vss drv
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XTOP sum vdd t2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST t2 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb drv vdd vss vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm vss vdd vdd vss korq_tg wn=99 wp=99
XTA1 out ba vdd vss vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm vss vdd vdd vss korq_tg wn=343 wp=343
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XT1R t1 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT1S t1 vss vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends load_int2

* OTA2 holding (phi2), each branch that korq_top ties to its pins: CI2 at the
* mid trim code (f = 4) into the floating summing node, Cb's open top-plate
* switch, the open Ca gate on the output, the open reset clamp, korq_top's
* wire estimates. The off trim bits' units hang from the output to vcmi.
* The open output short and vcmr tie join both sides: load_hold2_ties
.subckt load_hold2 out sum vcm vcmi vdd vss
xci sum out vss vss vdd vcmi vdd vss korq_capi wu=3.72
XTOP t2 vss sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRST t2 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb t2 bb korq_cb
XTB1 bb vcm vdd vss vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm vss vdd vdd vss korq_tg wn=99 wp=99
XTA1 out ba vss vdd vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm vdd vss vdd vss korq_tg wn=343 wp=343
xca t1 ba korq_ca
XT1S t1 vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLAMP sum vss vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_sum sum vss 5f
cw_out out vss 30f
cw_ba ba vss 50f
.ends load_hold2

* OTA2's open output short (rst) and vcmr tie on outn (rcm), as in korq_top
.subckt load_hold2_ties outp outn vcmr vdd vss
XSHORT outp outn vss vdd vdd vss korq_tg wn=20 wp=20
XTIE outn vcmr vss vdd vdd vss korq_tg wn=40 wp=40
.ends load_hold2_ties

* OTA1 clocked as in the filter: integrates on phi2 (CI1 + Cq feedback, Cin
* and Ca dumping, Cb sampling the output), holds on phi1 (Cin, Ca and Cq
* sampling, the next stage's input branch on the output). in is what Cin
* samples (the filter's input); Ca's input, V2, is at rest (vcm). Wire
* estimates as in korq_top
.subckt load_clk1 out sum vcm vcmi vdd vss in phi1 phi1d phi1db phi2 phi2d phi2db
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XTOP sum phi2 t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRST t1 phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCIN t1 bin sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTIN1 bin in phi1d phi1db vdd vss korq_tg wn=122 wp=122
XTIN2 bin vcm phi2d phi2db vdd vss korq_tg wn=122 wp=122
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XTA1 ba vcm phi1d phi1db vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm phi2d phi2db vdd vss korq_tg wn=343 wp=343
XCQ t1 bq sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XTQ1 bq vcm phi1d phi1db vdd vss korq_tg wn=47 wp=47
XTQ2 bq out phi2d phi2db vdd vss korq_tg wn=47 wp=47
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb out phi2d phi2db vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm phi1d phi1db vdd vss korq_tg wn=99 wp=99
XT2R t2 phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2S t2 phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN1 out nx phi1d phi1db vdd vss korq_tg wn=122 wp=122
XTN2 nx vcm phi2d phi2db vdd vss korq_tg wn=122 wp=122
XCN tn nx sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XTNR tn vdd vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_sum sum vss 5f
cw_out out vss 30f
cw_ba ba vss 50f
cw_bin bin vss 20f
.ends load_clk1

* OTA2 clocked as in the filter: integrates on phi1 (CI2 feedback, Cb
* dumping, Ca sampling the output), holds on phi2 (Cb sampling in, V1 in the
* filter, junctions only on the output)
.subckt load_clk2 out sum vcm vcmi vdd vss in phi1 phi1d phi1db phi2 phi2d phi2db
XCI sum out sky130_fd_pr__cap_mim_m3_1 w=34.49 l=34.49
XTOP sum phi1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRST t2 phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB t2 bb sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
XTB1 bb in phi2d phi2db vdd vss korq_tg wn=99 wp=99
XTB2 bb vcm phi1d phi1db vdd vss korq_tg wn=99 wp=99
XTA1 out ba phi1d phi1db vdd vss korq_tg wn=343 wp=343
XTA2 ba vcm phi2d phi2db vdd vss korq_tg wn=343 wp=343
XCA t1 ba sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
XT1R t1 phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT1S t1 phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_sum sum vss 5f
cw_out out vss 30f
cw_ba ba vss 50f
.ends load_clk2

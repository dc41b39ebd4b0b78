* korq_top LDI bandpass resonator
* include korq_cin, korq_ca and korq_cb, written by scripts/gen_caps.py
.include korq_units.spice
.subckt korq_top vinp vinn voutp voutn clk ibias rst rcm q0 q1 q2 q3 f0 f1 f2 vdd vss

* bias and clocks
xbias ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd vss korq_bias
* rcm, not rst, forces both refresh phases (the clock generator's rst port)
xclk clk rcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd vss korq_clkgen

* reset complements
* each drives two reset gates on the outputs; a 1 kohm source drives rst and
* rcm anyway
XMrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rcm's complement, matched to rstb's inverter
XMrcmn rcmb rcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrcmp rcmb rcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INT1, integrates on phi2; its output V1 is the resonator output, valid at the end of phi2
* x1p is the summing node whose feedback goes to voutp
* its common-mode average shares on phi1, while V1 holds, and recharges on phi2
xota1 x1n x1p voutp voutn vbp vbpc vbnc vbn vcmr vcmh r1 r1b r2 r2b vdd vss korq_ota
xci1p x1p voutp f0 f1 f2 vcmi vdd vss korq_capi wu=4.85
xci1n x1n voutn f0 f1 f2 vcmi vdd vss korq_capi wu=4.85

* INT1 input branches share one top plate a side
* top-plate switches carry Cin + Ca + Cq (3.4 pF): 10 um gives 0.2 ns at ss_cold, vcmi 0.25 V
XMs1p_rst t1p phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1p_sum t1p phi2 x1p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1n_rst t1n phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1n_sum t1n phi2 x1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cin, 16 units of 50 fF a side (0.8 pF); peak gain Cin/Cq ~2.5
xcinp t1p bip korq_cin
xcinn t1n bin korq_cin
* bottom-plate gates here and below are sized per branch for Ron*C <= 3 ns over
* 0.5 to 1.4 V at ss_cold (R2; tg_ron reads 1.8 ns): 122, 343, 47 and 99 um
* for Cin 0.8, Ca 2.25, Cq 0.31 and Cb 0.65 pF
xsinp1 bip vinp phi1d phi1db vdd vss korq_tg wn=122 wp=122
xsinp2 bip vcm phi2d phi2db vdd vss korq_tg wn=122 wp=122
xsinn1 bin vinn phi1d phi1db vdd vss korq_tg wn=122 wp=122
xsinn2 bin vcm phi2d phi2db vdd vss korq_tg wn=122 wp=122

* Ca, 45 units a side (2.25 pF), samples V2 cross-wired so the loop is negative
xcap t1p bap korq_ca
xcan t1n ban korq_ca
xsap1 bap v2n phi1d phi1db vdd vss korq_tg wn=343 wp=343
xsap2 bap vcm phi2d phi2db vdd vss korq_tg wn=343 wp=343
xsan1 ban v2p phi1d phi1db vdd vss korq_tg wn=343 wp=343
xsan2 ban vcm phi2d phi2db vdd vss korq_tg wn=343 wp=343

* Cq, delay-free damping: reset on phi1, between V1 and the summing node on phi2
xcqp t1p bqp q0 q1 q2 q3 vcmi vdd vss korq_capq
xcqn t1n bqn q0 q1 q2 q3 vcmi vdd vss korq_capq
xsqp1 bqp vcm phi1d phi1db vdd vss korq_tg wn=47 wp=47
xsqp2 bqp voutp phi2d phi2db vdd vss korq_tg wn=47 wp=47
xsqn1 bqn vcm phi1d phi1db vdd vss korq_tg wn=47 wp=47
xsqn2 bqn voutn phi2d phi2db vdd vss korq_tg wn=47 wp=47

* INT2, integrates on phi1
* its common-mode average shares on phi2, while V2 holds unsampled, and
* recharges on phi1
xota2 x2n x2p v2p v2n vbp vbpc vbnc vbn vcmr vcmh r2 r2b r1 r1b vdd vss korq_ota
xci2p x2p v2p f0 f1 f2 vcmi vdd vss korq_capi wu=3.72
xci2n x2n v2n f0 f1 f2 vcmi vdd vss korq_capi wu=3.72

* Cb, 13 units a side (0.65 pF), samples V1 on phi2
* top-plate switches carry Cb (0.65 pF)
XMs2p_rst t2p phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2p_sum t2p phi1 x2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2n_rst t2n phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2n_sum t2n phi1 x2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbp t2p bbp korq_cb
xcbn t2n bbn korq_cb
xsbp1 bbp voutp phi2d phi2db vdd vss korq_tg wn=99 wp=99
xsbp2 bbp vcm phi1d phi1db vdd vss korq_tg wn=99 wp=99
xsbn1 bbn voutn phi2d phi2db vdd vss korq_tg wn=99 wp=99
xsbn2 bbn vcm phi1d phi1db vdd vss korq_tg wn=99 wp=99

* reset: outputs shorted, summing nodes held at vcmi, nothing across CI
* output shorts only need to settle within the 1 us reset
xr1o voutp voutn rst rstb vdd vss korq_tg wn=20 wp=20
xr2o v2p v2n rst rstb vdd vss korq_tg wn=20 wp=20
* forced refresh (rcm, the first clocks of rst): shorted outputs to the quiet
* vcmr while avg is held at vcmh, so that a power-up or an overload leaves a
* defined state. The common-mode loop is open then (x = x_ref by
* construction) and its current error flows here and into the vcmr divider,
* which leaves Cc tens of mV off (72 mV at ss_cold); rcm therefore falls some
* clocks before rst, and the loop holds the outputs while the refresh
* removes that error (the refresh switches alone, 2 um, left the output
* common mode 0.18 V high)
xr1c voutn vcmr rcm rcmb vdd vss korq_tg wn=40 wp=40
xr2c v2n vcmr rcm rcmb vdd vss korq_tg wn=40 wp=40
* summing-node clamps at vcmi 0.25 V: NMOS with 1.5 V of overdrive, 2 um
* settles the summing nodes well within the 1 us reset
XMr1p x1p rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1n x1n rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2p x2p rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2n x2n rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
* summing nodes, 20 um of met1 each
cw_x1p x1p vss 5f
cw_x1n x1n vss 5f
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f
* outputs run to the next stage, 200 um of met2
cw_v1p voutp vss 30f
cw_v1n voutn vss 30f
cw_v2p v2p vss 30f
cw_v2n v2n vss 30f
* bottom-plate met3 to substrate and wiring of the larger arrays
cw_bap bap vss 50f
cw_ban ban vss 50f
cw_bip bip vss 20f
cw_bin bin vss 20f
.ends korq_top

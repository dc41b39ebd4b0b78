* korq_top LDI bandpass resonator
.subckt korq_top vinp vinn voutp voutn clk ibias rst q0 q1 q2 q3 f0 f1 f2 vdd vss

* bias and clocks
xbias ibias vbp vbpc vbnc vbn vcm vcmi vdd vss korq_bias
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss korq_clkgen

* reset complement
* minimum inverter, it drives only the two output-short gates
XMrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INT1, integrates on phi2; its output V1 is the resonator output, valid at the end of phi2
* x1p is the summing node whose feedback goes to voutp
xota1 x1n x1p voutp voutn vbp vbpc vbnc vbn vcm vdd vss korq_ota
xci1p x1p voutp f0 f1 f2 vcmi vdd vss korq_capi wu=4.85
xci1n x1n voutn f0 f1 f2 vcmi vdd vss korq_capi wu=4.85

* INT1 input branches share one top plate a side
* top-plate switches carry Cin + Ca + Cq (3.4 pF): 10 um gives 0.2 ns at ss_cold, vcmi 0.25 V
XMs1p_rst t1p phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1p_sum t1p phi2 x1p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1n_rst t1n phi1 vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1n_sum t1n phi2 x1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cin, 16 units of 50 fF a side; peak gain Cin/Cq ~2.5
xcinp1 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp2 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp3 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp4 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp5 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp6 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp7 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp8 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp9 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp10 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp11 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp12 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp13 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp14 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp15 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinp16 t1p bip sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn1 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn2 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn3 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn4 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn5 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn6 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn7 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn8 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn9 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn10 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn11 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn12 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn13 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn14 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn15 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcinn16 t1n bin sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* bottom-plate gates here and below are sized per branch for Ron*C <= 3 ns over
* 0.5 to 1.4 V at ss_cold (R2; tg_ron reads 1.8 ns): 122, 343, 47 and 99 um
* for Cin 0.8, Ca 2.25, Cq 0.31 and Cb 0.65 pF
xsinp1 bip vinp phi1d phi1db vdd vss korq_tg wn=122 wp=122
xsinp2 bip vcm phi2d phi2db vdd vss korq_tg wn=122 wp=122
xsinn1 bin vinn phi1d phi1db vdd vss korq_tg wn=122 wp=122
xsinn2 bin vcm phi2d phi2db vdd vss korq_tg wn=122 wp=122

* Ca, 45 units a side, samples V2 cross-wired so the loop is negative
xcap1 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap2 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap3 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap4 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap5 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap6 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap7 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap8 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap9 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap10 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap11 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap12 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap13 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap14 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap15 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap16 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap17 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap18 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap19 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap20 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap21 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap22 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap23 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap24 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap25 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap26 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap27 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap28 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap29 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap30 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap31 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap32 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap33 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap34 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap35 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap36 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap37 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap38 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap39 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap40 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap41 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap42 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap43 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap44 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcap45 t1p bap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan1 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan2 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan3 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan4 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan5 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan6 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan7 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan8 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan9 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan10 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan11 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan12 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan13 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan14 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan15 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan16 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan17 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan18 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan19 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan20 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan21 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan22 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan23 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan24 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan25 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan26 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan27 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan28 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan29 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan30 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan31 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan32 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan33 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan34 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan35 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan36 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan37 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan38 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan39 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan40 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan41 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan42 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan43 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan44 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan45 t1n ban sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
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
xota2 x2n x2p v2p v2n vbp vbpc vbnc vbn vcm vdd vss korq_ota
xci2p x2p v2p f0 f1 f2 vcmi vdd vss korq_capi wu=3.72
xci2n x2n v2n f0 f1 f2 vcmi vdd vss korq_capi wu=3.72

* Cb, 13 units a side, samples V1 on phi2
* top-plate switches carry Cb (0.65 pF)
XMs2p_rst t2p phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2p_sum t2p phi1 x2p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2n_rst t2n phi2 vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2n_sum t2n phi1 x2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbp1 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp2 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp3 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp4 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp5 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp6 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp7 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp8 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp9 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp10 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp11 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp12 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbp13 t2p bbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn1 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn2 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn3 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn4 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn5 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn6 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn7 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn8 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn9 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn10 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn11 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn12 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn13 t2n bbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsbp1 bbp voutp phi2d phi2db vdd vss korq_tg wn=99 wp=99
xsbp2 bbp vcm phi1d phi1db vdd vss korq_tg wn=99 wp=99
xsbn1 bbn voutn phi2d phi2db vdd vss korq_tg wn=99 wp=99
xsbn2 bbn vcm phi1d phi1db vdd vss korq_tg wn=99 wp=99

* reset: outputs shorted, summing nodes held at vcmi, nothing across CI
* output shorts only need to settle within the 1 us reset
xr1o voutp voutn rst rstb vdd vss korq_tg wn=20 wp=20
xr2o v2p v2n rst rstb vdd vss korq_tg wn=20 wp=20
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

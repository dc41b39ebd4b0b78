* korq bench fixture
* Needs the deck's own supply (vdd), bias current (into ibias), rst, rcm, trim pins
* (korq_trim_pins.inc or korq_ctrl) and input sources (vip, vin against vcm_in).

* clock: square through 200 ohm, 1 ns edges, phi1 while high
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_src clk 200

* differential input, 500 ohm a leg, common mode copied from the filter's vcm
evcm vcm_in 0 xtop.vcm 0 1
rinp vip vinp 500
rinn vin vinn 500

xtop vinp vinn voutp voutn clk ibias rst rcm q0 q1 q2 q3 f0 f1 f2 vdd 0 korq_top

* next stage: a Korq input branch sampling V1 on phi1
xnp1 nbp voutp xtop.phi1d xtop.phi1db vdd 0 korq_tg wn=122 wp=122
xnp2 nbp xtop.vcm xtop.phi2d xtop.phi2db vdd 0 korq_tg wn=122 wp=122
xnn1 nbn voutn xtop.phi1d xtop.phi1db vdd 0 korq_tg wn=122 wp=122
xnn2 nbn xtop.vcm xtop.phi2d xtop.phi2db vdd 0 korq_tg wn=122 wp=122
xncp1 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp2 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp3 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp4 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp5 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp6 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp7 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp8 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp9 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp10 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp11 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp12 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp13 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp14 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp15 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncp16 ntp nbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn1 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn2 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn3 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn4 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn5 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn6 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn7 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn8 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn9 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn10 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn11 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn12 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn13 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn14 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn15 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xncn16 ntn nbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* its summing node, a virtual ground at vcmi, stands in for the next OTA on phi2
xmntp1 ntp xtop.phi1 xtop.vcmi 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmntp2 ntp xtop.phi2 xtop.vcmi 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmntn1 ntn xtop.phi1 xtop.vcmi 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmntn2 ntn xtop.phi2 xtop.vcmi 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

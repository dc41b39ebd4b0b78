* korq_clkgen two-phase non-overlapping clock generator
.subckt korq_clkgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd vss
* logic gates: small, PMOS twice the NMOS for about equal edges; each drives
* one or two gates of its own size
.param wnl=1 wpl=2
* non-overlap padding: three stages of L 1 um, starved for delay, set most of
* the 2.3 ns gap (tt; 3.0 ns at ss_hot, the plan's 2.5 +- 1 ns)
.param lpad=1.0 wnpad=0.5 wppad=1
* bottom-plate delay line: four stages of L 0.58 um give phiXd about 1 ns
* after phiX, the plan's lag
.param ldel=0.58 wndel=0.5 wpdel=1
* bottom-plate driver: taper of 4 a stage into about 2.8 pF a phase (1.46 mm
* of transmission-gate NMOS or PMOS: both filter sides and the next stage),
* edges under 0.4 ns at ss_hot (clkgen bench)
.param wn1=1.5 wp1=3 wn2=6 wp2=12 wn3=24 wp3=48 nf3n=4 nf3p=8
* top-plate phase driver: 48 um of NMOS switch gates a phase, about 0.1 pF
.param wnt=4 wpt=8

* clock inverter for phase 2
XMI0N clkb clk vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XMI0P clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}

**** phase 1 ****
* NAND of clk and phase 2 fully off
XMA1N1 n1 clk sa1 vss sky130_fd_pr__nfet_01v8 w={2*wnl} l=0.15 ad={0.58*wnl} as={0.58*wnl} pd={2*(2*wnl+0.29)} ps={2*(2*wnl+0.29)}
XMA1N2 sa1 phi2db vss vss sky130_fd_pr__nfet_01v8 w={2*wnl} l=0.15 ad={0.58*wnl} as={0.58*wnl} pd={2*(2*wnl+0.29)} ps={2*(2*wnl+0.29)}
XMA1P1 n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}
XMA1P2 n1 phi2db vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}

* non-overlap padding, three stages
XMB1N1 r11 n1 vss vss sky130_fd_pr__nfet_01v8 w={wnpad} l={lpad} ad={0.29*wnpad} as={0.29*wnpad} pd={2*(wnpad+0.29)} ps={2*(wnpad+0.29)}
XMB1P1 r11 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wppad} l={lpad} ad={0.29*wppad} as={0.29*wppad} pd={2*(wppad+0.29)} ps={2*(wppad+0.29)}
XMB1N2 r12 r11 vss vss sky130_fd_pr__nfet_01v8 w={wnpad} l={lpad} ad={0.29*wnpad} as={0.29*wnpad} pd={2*(wnpad+0.29)} ps={2*(wnpad+0.29)}
XMB1P2 r12 r11 vdd vdd sky130_fd_pr__pfet_01v8 w={wppad} l={lpad} ad={0.29*wppad} as={0.29*wppad} pd={2*(wppad+0.29)} ps={2*(wppad+0.29)}
XMB1N3 p1 r12 vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XMB1P3 p1 r12 vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}

* top-plate phase and its complement
XMT1N1 t1b p1 vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XMT1P1 t1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}
XMT1N2 phi1 t1b vss vss sky130_fd_pr__nfet_01v8 w={wnt} l=0.15 ad={0.29*wnt} as={0.29*wnt} pd={2*(wnt+0.29)} ps={2*(wnt+0.29)}
XMT1P2 phi1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w={wpt} l=0.15 ad={0.29*wpt} as={0.29*wpt} pd={2*(wpt+0.29)} ps={2*(wpt+0.29)}
* phi1b is an unused complement, minimum size
XMT1N3 phi1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1P3 phi1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bottom-plate delay line, four stages
XMD1N1 q11 p1 vss vss sky130_fd_pr__nfet_01v8 w={wndel} l={ldel} ad={0.29*wndel} as={0.29*wndel} pd={2*(wndel+0.29)} ps={2*(wndel+0.29)}
XMD1P1 q11 p1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpdel} l={ldel} ad={0.29*wpdel} as={0.29*wpdel} pd={2*(wpdel+0.29)} ps={2*(wpdel+0.29)}
XMD1N2 q12 q11 vss vss sky130_fd_pr__nfet_01v8 w={wndel} l={ldel} ad={0.29*wndel} as={0.29*wndel} pd={2*(wndel+0.29)} ps={2*(wndel+0.29)}
XMD1P2 q12 q11 vdd vdd sky130_fd_pr__pfet_01v8 w={wpdel} l={ldel} ad={0.29*wpdel} as={0.29*wpdel} pd={2*(wpdel+0.29)} ps={2*(wpdel+0.29)}
XMD1N3 q13 q12 vss vss sky130_fd_pr__nfet_01v8 w={wndel} l={ldel} ad={0.29*wndel} as={0.29*wndel} pd={2*(wndel+0.29)} ps={2*(wndel+0.29)}
XMD1P3 q13 q12 vdd vdd sky130_fd_pr__pfet_01v8 w={wpdel} l={ldel} ad={0.29*wpdel} as={0.29*wpdel} pd={2*(wpdel+0.29)} ps={2*(wpdel+0.29)}
XMD1N4 p1del q13 vss vss sky130_fd_pr__nfet_01v8 w={wndel} l={ldel} ad={0.29*wndel} as={0.29*wndel} pd={2*(wndel+0.29)} ps={2*(wndel+0.29)}
XMD1P4 p1del q13 vdd vdd sky130_fd_pr__pfet_01v8 w={wpdel} l={ldel} ad={0.29*wpdel} as={0.29*wpdel} pd={2*(wpdel+0.29)} ps={2*(wpdel+0.29)}

* NOR stretches the falling edge only
XME1N1 e1 p1 vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XME1N2 e1 p1del vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XME1P1 se1 p1del vdd vdd sky130_fd_pr__pfet_01v8 w={2*wpl} l=0.15 ad={0.58*wpl} as={0.58*wpl} pd={2*(2*wpl+0.29)} ps={2*(2*wpl+0.29)}
XME1P2 e1 p1 se1 vdd sky130_fd_pr__pfet_01v8 w={2*wpl} l=0.15 ad={0.58*wpl} as={0.58*wpl} pd={2*(2*wpl+0.29)} ps={2*(2*wpl+0.29)}
XME1N3 e1b e1 vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XME1P3 e1b e1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}

* phi1d driver
XMF1N1 f11 e1 vss vss sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
XMF1P1 f11 e1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
XMF1N2 f12 f11 vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XMF1P2 f12 f11 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 nf=2 ad={0.145*wp2} as={0.29*wp2} pd={wp2+0.58} ps={2*wp2+1.16}
XMF1N3 phi1d f12 vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 nf={nf3n} ad={0.145*wn3} as={0.29*wn3*(nf3n/2+1)/nf3n} pd={wn3+nf3n*0.29} ps={2*(nf3n/2+1)*(wn3/nf3n+0.29)}
XMF1P3 phi1d f12 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 nf={nf3p} ad={0.145*wp3} as={0.29*wp3*(nf3p/2+1)/nf3p} pd={wp3+nf3p*0.29} ps={2*(nf3p/2+1)*(wp3/nf3p+0.29)}

* phi1db driver, same taper from the complement
XMG1N1 g11 e1b vss vss sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
XMG1P1 g11 e1b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
XMG1N2 g12 g11 vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XMG1P2 g12 g11 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 nf=2 ad={0.145*wp2} as={0.29*wp2} pd={wp2+0.58} ps={2*wp2+1.16}
XMG1N3 phi1db g12 vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 nf={nf3n} ad={0.145*wn3} as={0.29*wn3*(nf3n/2+1)/nf3n} pd={wn3+nf3n*0.29} ps={2*(nf3n/2+1)*(wn3/nf3n+0.29)}
XMG1P3 phi1db g12 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 nf={nf3p} ad={0.145*wp3} as={0.29*wp3*(nf3p/2+1)/nf3p} pd={wp3+nf3p*0.29} ps={2*(nf3p/2+1)*(wp3/nf3p+0.29)}

**** phase 2 ****
* NAND of clkb and phase 1 fully off
XMA2N1 n2 clkb sa2 vss sky130_fd_pr__nfet_01v8 w={2*wnl} l=0.15 ad={0.58*wnl} as={0.58*wnl} pd={2*(2*wnl+0.29)} ps={2*(2*wnl+0.29)}
XMA2N2 sa2 phi1db vss vss sky130_fd_pr__nfet_01v8 w={2*wnl} l=0.15 ad={0.58*wnl} as={0.58*wnl} pd={2*(2*wnl+0.29)} ps={2*(2*wnl+0.29)}
XMA2P1 n2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}
XMA2P2 n2 phi1db vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}

* non-overlap padding, three stages
XMB2N1 r21 n2 vss vss sky130_fd_pr__nfet_01v8 w={wnpad} l={lpad} ad={0.29*wnpad} as={0.29*wnpad} pd={2*(wnpad+0.29)} ps={2*(wnpad+0.29)}
XMB2P1 r21 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wppad} l={lpad} ad={0.29*wppad} as={0.29*wppad} pd={2*(wppad+0.29)} ps={2*(wppad+0.29)}
XMB2N2 r22 r21 vss vss sky130_fd_pr__nfet_01v8 w={wnpad} l={lpad} ad={0.29*wnpad} as={0.29*wnpad} pd={2*(wnpad+0.29)} ps={2*(wnpad+0.29)}
XMB2P2 r22 r21 vdd vdd sky130_fd_pr__pfet_01v8 w={wppad} l={lpad} ad={0.29*wppad} as={0.29*wppad} pd={2*(wppad+0.29)} ps={2*(wppad+0.29)}
XMB2N3 p2 r22 vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XMB2P3 p2 r22 vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}

* top-plate phase and its complement
XMT2N1 t2b p2 vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XMT2P1 t2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}
XMT2N2 phi2 t2b vss vss sky130_fd_pr__nfet_01v8 w={wnt} l=0.15 ad={0.29*wnt} as={0.29*wnt} pd={2*(wnt+0.29)} ps={2*(wnt+0.29)}
XMT2P2 phi2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w={wpt} l=0.15 ad={0.29*wpt} as={0.29*wpt} pd={2*(wpt+0.29)} ps={2*(wpt+0.29)}
* phi2b is an unused complement, minimum size
XMT2N3 phi2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P3 phi2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bottom-plate delay line, four stages
XMD2N1 q21 p2 vss vss sky130_fd_pr__nfet_01v8 w={wndel} l={ldel} ad={0.29*wndel} as={0.29*wndel} pd={2*(wndel+0.29)} ps={2*(wndel+0.29)}
XMD2P1 q21 p2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpdel} l={ldel} ad={0.29*wpdel} as={0.29*wpdel} pd={2*(wpdel+0.29)} ps={2*(wpdel+0.29)}
XMD2N2 q22 q21 vss vss sky130_fd_pr__nfet_01v8 w={wndel} l={ldel} ad={0.29*wndel} as={0.29*wndel} pd={2*(wndel+0.29)} ps={2*(wndel+0.29)}
XMD2P2 q22 q21 vdd vdd sky130_fd_pr__pfet_01v8 w={wpdel} l={ldel} ad={0.29*wpdel} as={0.29*wpdel} pd={2*(wpdel+0.29)} ps={2*(wpdel+0.29)}
XMD2N3 q23 q22 vss vss sky130_fd_pr__nfet_01v8 w={wndel} l={ldel} ad={0.29*wndel} as={0.29*wndel} pd={2*(wndel+0.29)} ps={2*(wndel+0.29)}
XMD2P3 q23 q22 vdd vdd sky130_fd_pr__pfet_01v8 w={wpdel} l={ldel} ad={0.29*wpdel} as={0.29*wpdel} pd={2*(wpdel+0.29)} ps={2*(wpdel+0.29)}
XMD2N4 p2del q23 vss vss sky130_fd_pr__nfet_01v8 w={wndel} l={ldel} ad={0.29*wndel} as={0.29*wndel} pd={2*(wndel+0.29)} ps={2*(wndel+0.29)}
XMD2P4 p2del q23 vdd vdd sky130_fd_pr__pfet_01v8 w={wpdel} l={ldel} ad={0.29*wpdel} as={0.29*wpdel} pd={2*(wpdel+0.29)} ps={2*(wpdel+0.29)}

* NOR stretches the falling edge only
XME2N1 e2 p2 vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XME2N2 e2 p2del vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XME2P1 se2 p2del vdd vdd sky130_fd_pr__pfet_01v8 w={2*wpl} l=0.15 ad={0.58*wpl} as={0.58*wpl} pd={2*(2*wpl+0.29)} ps={2*(2*wpl+0.29)}
XME2P2 e2 p2 se2 vdd sky130_fd_pr__pfet_01v8 w={2*wpl} l=0.15 ad={0.58*wpl} as={0.58*wpl} pd={2*(2*wpl+0.29)} ps={2*(2*wpl+0.29)}
XME2N3 e2b e2 vss vss sky130_fd_pr__nfet_01v8 w={wnl} l=0.15 ad={0.29*wnl} as={0.29*wnl} pd={2*(wnl+0.29)} ps={2*(wnl+0.29)}
XME2P3 e2b e2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpl} l=0.15 ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}

* phi2d driver
XMF2N1 f21 e2 vss vss sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
XMF2P1 f21 e2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
XMF2N2 f22 f21 vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XMF2P2 f22 f21 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 nf=2 ad={0.145*wp2} as={0.29*wp2} pd={wp2+0.58} ps={2*wp2+1.16}
XMF2N3 phi2d f22 vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 nf={nf3n} ad={0.145*wn3} as={0.29*wn3*(nf3n/2+1)/nf3n} pd={wn3+nf3n*0.29} ps={2*(nf3n/2+1)*(wn3/nf3n+0.29)}
XMF2P3 phi2d f22 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 nf={nf3p} ad={0.145*wp3} as={0.29*wp3*(nf3p/2+1)/nf3p} pd={wp3+nf3p*0.29} ps={2*(nf3p/2+1)*(wp3/nf3p+0.29)}

* phi2db driver, same taper from the complement
XMG2N1 g21 e2b vss vss sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
XMG2P1 g21 e2b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
XMG2N2 g22 g21 vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XMG2P2 g22 g21 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 nf=2 ad={0.145*wp2} as={0.29*wp2} pd={wp2+0.58} ps={2*wp2+1.16}
XMG2N3 phi2db g22 vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 nf={nf3n} ad={0.145*wn3} as={0.29*wn3*(nf3n/2+1)/nf3n} pd={wn3+nf3n*0.29} ps={2*(nf3n/2+1)*(wn3/nf3n+0.29)}
XMG2P3 phi2db g22 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 nf={nf3p} ad={0.145*wp3} as={0.29*wp3*(nf3p/2+1)/nf3p} pd={wp3+nf3p*0.29} ps={2*(nf3p/2+1)*(wp3/nf3p+0.29)}

**** refresh clocks of the OTAs' common-mode average ****
* rX = phiX or rst (korq_top wires its rcm, the forced refresh, to this
* port), taken from the undelayed phase (p1, p2) so that the
* sharing switches open on the phase end, before the bottom plates move;
* each drives 16 um of switch gates (8 um in each OTA) and its wiring, about
* 80 fF
* NOR of p1 and rst gives r1b
XMR1N1 r1x p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1N2 r1x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1P1 sr1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1P2 r1x rst sr1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* r1 through an inverter and r1b through an always-on transmission gate of
* about the inverter's delay, so that the complementary edges match
XMR1N3 r1 r1x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1P3 r1 r1x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1N4 r1x vdd r1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1P4 r1x vss r1b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NOR of p2 and rst gives r2b
XMR2N1 r2x p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2N2 r2x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2P1 sr2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2P2 r2x rst sr2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* r2 through an inverter and r2b through an always-on transmission gate of
* about the inverter's delay, so that the complementary edges match
XMR2N3 r2 r2x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2P3 r2 r2x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2N4 r2x vdd r2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2P4 r2x vss r2b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends korq_clkgen

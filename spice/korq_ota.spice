* korq_ota folded-cascode OTA
.subckt korq_ota inp inn outp outn vbp vbpc vbnc vbn vcm vdd vss wc=20

* tail source, 30 fingers of the bias PMOS unit, 300 uA
MT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=30 ad=21.75 as=23.2 pd=8.7 ps=19.28

* input pair in its own n-well tied to tail, L 0.3 for threshold and tail headroom
MP1 fn inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9
* input pair, matched to MP1
MP2 fp inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

* top sources, 15 bias units, 150 uA each
MSP cp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1 nf=15 ad=11.6 as=11.6 pd=9.64 ps=9.64
* top sources, matched to MSP
MSN cn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1 nf=15 ad=11.6 as=11.6 pd=9.64 ps=9.64
* PMOS cascodes, 2 uA/um for a low saturation voltage
MCP outp vbpc cp vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=9.64 ps=9.64
* PMOS cascodes, matched to MCP
MCN outn vbpc cn vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=9.64 ps=9.64

* NMOS cascodes at the folding nodes, 15 bias units, 150 uA each
MKP outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=8.64 ps=8.64
* NMOS cascodes, matched to MKP
MKN outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=8.64 ps=8.64

* fixed sink share, 18 bias units, 180 uA, long for output resistance
MBP fp vbn vss vss sky130_fd_pr__nfet_01v8 w=108 l=1.5 nf=18 ad=15.66 as=17.4 pd=5.22 ps=17.8
* fixed sink share, matched to MBP
MBN fn vbn vss vss sky130_fd_pr__nfet_01v8 w=108 l=1.5 nf=18 ad=15.66 as=17.4 pd=5.22 ps=17.8
* common-mode sink share, twice the diode MD, 120 uA at balance: a large
* share gives the common-mode loop its gain (crossover 14-16 MHz at 60 uA was
* too slow for 1% in 40 ns); L 0.5 keeps its gate pole far out
MGP fp g vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
* common-mode sink share, matched to MGP
MGN fn g vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32

* linear output average, capacitive at signal frequencies
XCAP avg outp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCAN avg outn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* pseudo-resistor outp to avg, back-to-back diodes for the DC level only
MRP1 outp rp rp rp sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pseudo-resistor outp to avg, second half
MRP2 avg rp rp rp sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pseudo-resistor outn to avg, matched to the outp side
MRN1 outn rn rn rn sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pseudo-resistor outn to avg, second half
MRN2 avg rn rn rn sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense follower in an isolated p-well tied to x, 10 uA at 1 uA/um for headroom
MF vdd avg x x sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sense follower sink, one bias unit
MFS x vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* replica follower at vcm, matched to MF
MR vdd vcm xr xr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica follower sink, matched to MFS
MRS xr vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* comparison pair tail, 12 bias units, 120 uA
MCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
* comparison pair in its own n-well, x side into a dummy diode; W sets the
* common-mode loop gain: 20 um gives 64 deg with OTA2 holding and 26 ns 1%
* settling integrating (tt); 30 um gave 59.6 deg, 15 um slow settling
MC1 gx x ct ct sky130_fd_pr__pfet_01v8 w={wc} l=0.3 nf=2 ad={wc/2*0.29} as={wc*0.29} pd=0.58 ps={1.16+wc}
* comparison pair, x_ref side feeds the diode
MC2 g xr ct ct sky130_fd_pr__pfet_01v8 w={wc} l=0.3 nf=2 ad={wc/2*0.29} as={wc*0.29} pd=0.58 ps={1.16+wc}
* diode setting g, 60 uA at balance, L 0.5 for a low-impedance gate node
MD g g vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=5.16 ps=5.16

* dummy diode, matches the drain voltages of the comparison pair
MDX gx gx vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=5.16 ps=5.16

* wire estimate, output and folding nets
CWP outp vss 20f
CWN outn vss 20f
CWFP fp vss 10f
CWFN fn vss 10f
.ends korq_ota

* korq_ota folded-cascode OTA
.subckt korq_ota inp inn outp outn vbp vbpc vbnc vbn vcm vcmh sh shb ch chb vdd vss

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

* fixed sink share, 14 bias units, 140 uA, long for output resistance
MBP fp vbn vss vss sky130_fd_pr__nfet_01v8 w=84 l=1.5 nf=14 ad=12.18 as=13.92 pd=4.06 ps=16.64
* fixed sink share, matched to MBP
MBN fn vbn vss vss sky130_fd_pr__nfet_01v8 w=84 l=1.5 nf=14 ad=12.18 as=13.92 pd=4.06 ps=16.64
* common-mode sink share, the diode MD's size, 160 uA at balance: with the
* comparison pair near weak inversion the loop's transconductance is about
* this current over n Ut, so the share sets the loop's speed; L 0.4 puts
* the pole at g, which these gates load, further out than 0.5 would, for
* 0.6 dB of the OTA's gain
MGP fp g vss vss sky130_fd_pr__nfet_01v8 w=25.55 l=0.4 nf=7 ad=4.234 as=4.234 pd=5.97 ps=5.97
* common-mode sink share, matched to MGP
MGN fn g vss vss sky130_fd_pr__nfet_01v8 w=25.55 l=0.4 nf=7 ad=4.234 as=4.234 pd=5.97 ps=5.97

* linear output average, top plates on avg; 524 fF a side keeps the switch
* junctions, the follower's gate and the wiring to a few % of the capacitance
* on avg
XCAP avg outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCAN avg outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* refresh capacitors, 90 fF a side: the average's DC error falls about 15% a
* clock (Cs/(Cs + Cc)) where the switches settle, and a larger Cs needs less
* balance on avg (below)
XCSP ap sp sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCSN an sn sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* balance of the share opening: a disturbance caught as the share switches
* open leaves avg a charge of about dV (Cgr Cod - Cor Cgd)/(Ctot (Cor + Cgr)),
* with Cor and Cod avg's and ap/an's capacitance to the outputs (Cc, Cs) and
* Cgr and Cgd theirs to fixed nets (ap/an: the switch junctions). This unit
* sets Cgr/Cor near Cgd/Cod, so that avg and the leaving Cs plates move alike
XCB avg vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* refresh switches, mid-rail transmission gates, every PMOS in an n-well at
* vcmh, near the voltages it switches: in a vdd well a 0.5 um gate hardly
* conducts at 0.9 V, ss_cold (1 Mohm against 0.2 Mohm), and a 2 um output-side
* gate let sp lag a fast output step by tens of mV there, which the opening
* then left on avg. The output side keeps 2 um halves (PMOS as 1 um fingers).
* The ap/an side is as small as 2 Ron Cs <= 15 ns allows at ss_cold (tg_ron's
* rc_share_ns: 14.2 ns with 1 um avg-side halves, wells at vcmh; 0.5 um
* halves read 26 ns on a bench that put the well on the switched node), each
* half two 0.5 um fingers that share their ap strips with the 1 um charge
* halves, since every fF of junction on ap/an must be balanced on avg
* share phase (sh): Cs across outp and avg
MSPN outp sh sp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
MSPP outp shb sp vcmh sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
MAPN avg sh ap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.42 pd=1.84 ps=3.68
MAPP avg shb ap vcmh sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.42 pd=1.84 ps=3.68
* share phase, outn side, matched to the outp side
MSNN outn sh sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
MSNP outn shb sn vcmh sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
MANN avg sh an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.42 pd=1.84 ps=3.68
MANP avg shb an vcmh sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.42 pd=1.84 ps=3.68
* charge phase (ch): Cs from vcm (output side) to vcmh (avg side); the vcm
* pin takes the quiet copy vcmr in the filter
MCPN vcm ch sp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
MCPP vcm chb sp vcmh sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
MHPN vcmh ch ap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
MHPP vcmh chb ap vcmh sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
* charge phase, outn side, matched to the outp side
MCNN vcm ch sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
MCNP vcm chb sn vcmh sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
MHNN vcmh ch an vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
MHNP vcmh chb an vcmh sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

* sense follower in an isolated p-well tied to x, 1 uA/um for headroom: its
* gm over x's capacitance (mostly the comparison pair's gate) is a pole of
* the loop, and with OTA2 holding the loop crosses over above 100 MHz, so it
* runs at 60 uA, which puts that pole near 1 GHz at tt. Six fingers, x on the
* inner strips
MF vdd avg x x sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=11.6 as=8.7 pd=22.32 ps=1.74
* sense follower sink, six bias units
MFS x vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
* replica follower at vcmh, matched to MF: avg sits vcmh - vcm above the
* output common mode at balance, which lifts x for the follower sink's headroom
MR vdd vcmh xr xr sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=11.6 as=8.7 pd=22.32 ps=1.74
* replica follower sink, matched to MFS
MRS xr vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32

* comparison pair tail, 32 bias units, 320 uA: each side carries the common-mode
* share's current, so the diode can be as large as the share (below)
MCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=9.28 ps=19.86
* comparison pair in its own n-well, x side into a dummy diode, drawn as a
* common centroid; 68 um puts it near weak inversion at 160 uA, where its gm
* per unit current is highest; a wider pair settles faster, but its gate
* and drain capacitance, on x and on g, cost margin with OTA2 holding
MC1 gx x ct ct sky130_fd_pr__pfet_01v8 w=68 l=0.3 nf=8 ad=12.325 as=9.86 pd=87.9 ps=70.32
* comparison pair, x_ref side feeds the diode
MC2 g xr ct ct sky130_fd_pr__pfet_01v8 w=68 l=0.3 nf=8 ad=9.86 as=9.86 pd=70.32 ps=70.32
* diode setting g, 160 uA at balance, the share's own size: the pole at g
* is gm(MD) over the gates of MD, MGP and MGN, about 1.7 times higher than
* with a diode of half the share's size at a third of the current, which buys
* the margin with OTA2 holding; L 0.4 as the share's
MD g g vss vss sky130_fd_pr__nfet_01v8 w=25.55 l=0.4 nf=7 ad=4.234 as=4.234 pd=5.97 ps=5.97

* dummy diode, matches the drain voltages of the comparison pair
MDX gx gx vss vss sky130_fd_pr__nfet_01v8 w=25.55 l=0.4 nf=7 ad=4.234 as=4.234 pd=5.97 ps=5.97

.ends korq_ota

* korq_bias wide-swing cascode bias and references
.subckt korq_bias ibias vbp vbpc vbnc vbn vcm vcmr vcmh vcmi vdd vss

* input diode, one NMOS sink unit
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS reference sink, mirrors the input
XMN2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PMOS reference cascode, one OTA cascode unit
XMP2C vbp vbpc pr vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS reference, one OTA source unit, gate from the cascode drain
XMP2 pr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS reference source
XMP5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS reference source cascode
XMP5C vbn vbpc p5 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS reference cascode, one OTA cascode unit
XMN5C vbn vbnc nr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS reference, one OTA sink unit, gate from the cascode drain
XMN5 nr vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* vbnc source
XMP3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vbnc diode, long to hold the sinks 0.15 V above saturation
XMN3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vbpc sink
XMN4 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vbpc diode, long to hold the top sources 0.15 V above saturation
XMP4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm divider, matched diodes in isolated p-wells tied to their sources;
* 8 x 4 um fingers: 1/(2 gm) of about 1 kOhm, so that the common-mode charge
* the branches return through their bottom plates leaves vcm within ~10 ns
* (4 fingers left a 1.4 mV tail that held 1% common-mode settling to 40 ns
* at ff_hot)
XMV1 vdd vdd vcm vcm sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
* vcm divider, matched to MV1
XMV2 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9

* vcmr divider, a quiet copy of vcm for the OTAs' refresh, which the bottom
* plates' charge never reaches; sized as MV1 and MV2, since during rst the
* outputs' small current error flows into it (with 2 x 4 um fingers the
* outputs sat 61 mV above vcm at the operating point, tt)
XMR1 vdd vdd vcmr vcmr sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
* vcmr divider, matched to MR1
XMR2 vcmr vcmr vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9

* vcmh divider, its own tap from vdd: the lower diode has a third of the
* upper one's width, so vcmh sits 0.06 to 0.15 V above vcm over the corners
* (the refresh's offset between avg and the output common mode); 6 x 4 um
* fingers above keep it near 1 kOhm
XMH1 vdd vdd vcmh vcmh sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* vcmh divider, lower diode, two fingers of the same 4 um
XMH2 vcmh vcmh vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* vcmi follower in an isolated p-well, 1 uA/um
XMI1 vdd vcm vcmi vcmi sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vcmi follower sink, one NMOS sink unit
XMI2 vcmi vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* decoupling: vcm takes every bottom plate's common-mode charge, 12 x 1.8 pF
* keeps a 100 mV output common-mode upset under ~8 mV on vcm; vcmh and vcmi
* 3 x 1.8 pF each, since only the refresh kicks reach vcmh
XCM1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR1 vcmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR2 vcmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR3 vcmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH1 vcmh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH2 vcmh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH3 vcmh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends korq_bias

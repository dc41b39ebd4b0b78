* korq_tg bottom-plate transmission gate
.subckt korq_tg a b en enb vdd vss wn=20 wp=20
* finger counts and finger widths
.param nfn = {max(1, floor(wn/8))}
.param nfp = {max(1, nint(wp))}
.param wfn = {wn/nfn}
.param wfp = {wp/nfp}

* NMOS half, fingers of 8 to 16 um because narrower ones fall into a higher-Vt bin
XMN a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nfn} ad={floor((nfn+1)/2)*wfn*0.29} as={floor((nfn+2)/2)*wfn*0.29} pd={2*floor((nfn+1)/2)*(wfn+0.29)} ps={2*floor((nfn+2)/2)*(wfn+0.29)}
* PMOS half, 1 um fingers: their lower |Vt| about doubles the conductance at mid-rail, slow and cold
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nfp} ad={floor((nfp+1)/2)*wfp*0.29} as={floor((nfp+2)/2)*wfp*0.29} pd={2*floor((nfp+1)/2)*(wfp+0.29)} ps={2*floor((nfp+2)/2)*(wfp+0.29)}
.ends korq_tg

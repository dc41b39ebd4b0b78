korq_capi and korq_capq: capacitance at the end and mid trim codes
* Each array's top (the summing-node side) is held at vcmi through a 0 V
* source whose current is read; its bot carries a 1 V AC signal on a DC level
* of vcm. C = |I| / (2 pi f) at 500 kHz, the resonator's centre frequency.

vdd vdd 0 {vdd}
vcmi vcmi 0 0.25
vbot bot 0 dc 0.95 ac 1

* integrating array (OTA1 unit, 4.85 um) at f codes 0, 4 and 7
vti0 ti0 vcmi 0
xci0 ti0 bot 0 0 0 vcmi vdd 0 korq_capi wu=4.85
vti4 ti4 vcmi 0
xci4 ti4 bot 0 0 vdd vcmi vdd 0 korq_capi wu=4.85
vti7 ti7 vcmi 0
xci7 ti7 bot vdd vdd vdd vcmi vdd 0 korq_capi wu=4.85

* damping array at q codes 0, 8 and 15
vtq0 tq0 vcmi 0
xcq0 tq0 bot 0 0 0 0 vcmi vdd 0 korq_capq
vtq8 tq8 vcmi 0
xcq8 tq8 bot 0 0 0 vdd vcmi vdd 0 korq_capq
vtq15 tq15 vcmi 0
xcq15 tq15 bot vdd vdd vdd vdd vcmi vdd 0 korq_capq

.control
ac lin 1 500k 500k
let w = 2*pi*500e3
let ci0_pf = mag(i(vti0))/w*1e12
let ci4_pf = mag(i(vti4))/w*1e12
let ci7_pf = mag(i(vti7))/w*1e12
let ci_lsb_pct = 100*(ci7_pf - ci0_pf)/7/ci4_pf
let cq0_pf = mag(i(vtq0))/w*1e12
let cq8_pf = mag(i(vtq8))/w*1e12
let cq15_pf = mag(i(vtq15))/w*1e12
let cq_lsb_pct = 100*(cq15_pf - cq0_pf)/15/cq8_pf
echo "ci0_pf = $&ci0_pf"
echo "ci4_pf = $&ci4_pf"
echo "ci7_pf = $&ci7_pf"
echo "ci_lsb_pct = $&ci_lsb_pct"
echo "cq0_pf = $&cq0_pf"
echo "cq8_pf = $&cq8_pf"
echo "cq15_pf = $&cq15_pf"
echo "cq_lsb_pct = $&cq_lsb_pct"
.endc
.end

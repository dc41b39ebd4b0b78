korq_tg on-resistance over the signal range
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 0.95
vb b a 0.001
xdut a b en enb vdd 0 korq_tg
.control
dc va 0.5 1.4 0.01
let ron = 0.001 / abs(i(vb))
meas dc ron_max_ohm max ron
meas dc ron_at_max when ron=ron_max_ohm
.endc
.end

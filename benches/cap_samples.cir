korq capacitors as one run draws them, listed for the model
.include $ROOT/spice/korq_top.spice

* korq_top with its pins on nets of their own: no analysis runs, and the
* listing needs only the parsed circuit, each unit with its own mismatch draw
vdd vdd 0 {vdd}
xtop vinp vinn voutp voutn clk ibias rst rcm q0 q1 q2 q3 f0 f1 f2 vdd 0 korq_top

.control
show c : c > cap_samples_caps.txt
quit
.endc
.end

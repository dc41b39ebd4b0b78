* korq trim pins from static sources
* Needs .param q_code f_code.

* each pin through 1 kohm
vq0 q0_src 0 {vdd*(q_code-2*floor(q_code/2))}
vq1 q1_src 0 {vdd*(floor(q_code/2)-2*floor(q_code/4))}
vq2 q2_src 0 {vdd*(floor(q_code/4)-2*floor(q_code/8))}
vq3 q3_src 0 {vdd*floor(q_code/8)}
vf0 f0_src 0 {vdd*(f_code-2*floor(f_code/2))}
vf1 f1_src 0 {vdd*(floor(f_code/2)-2*floor(f_code/4))}
vf2 f2_src 0 {vdd*floor(f_code/4)}
rq0 q0_src q0 1k
rq1 q1_src q1 1k
rq2 q2_src q2 1k
rq3 q3_src q3 1k
rf0 f0_src f0 1k
rf1 f1_src f1 1k
rf2 f2_src f2 1k


device scan
vg gn 0 0.6
vd1 d1 0 0.4
vd2 d2 0 0.4
vd3 d3 0 0.4
xn1 d1 gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xn2 d2 gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xn3 d3 gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
vpg 0 gp 0.6
vp1 0 p1 0.4
vp2 0 p2 0.4
vp3 0 p3 0.4
vp4 0 p4 0.4
xp1 p1 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xp2 p2 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xp3 p3 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xp4 p4 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
dc vg 0.2 1.3 0.005 
wrdata /tmp/ota/nscan.txt i(vd1) i(vd2) i(vd3)
dc vpg 0.2 1.4 0.005
wrdata /tmp/ota/pscan.txt i(vp1) i(vp2) i(vp3) i(vp4)
echo "done = 1"
.endc
.end

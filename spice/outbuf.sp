* outbuf
.subckt outbuf vdd vss in out

* input coupling
* with the first gate in series this puts about 9 fF and 15 kohm on the tank node at 4 GHz, wire included
xcc in gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, gate swing about 0.85 of the tank swing
cw_in in vss 3f ; 30 um m2 from the tank node

* self-biased first stage
* The resistor closes around this stage alone, so the gate settles at the stage threshold and a
* stopped tank leaves a single biased inverter rather than a ring.
xrf first gate vss sky130_fd_pr__res_high_po w=0.35 l=30 ; 28 kohm, the bias settles within a few ns of a step in the tank common mode
xn1 first gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 60 ua idle at gm/id 9.7, vgs 0.85 V
xp1 first gate vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; same 60 ua at gm/id 7, threshold 0.47 vdd
cw_first first vss 1f ; 10 um m1

* chain
* Three more stages make the output the inverse of the first drain. The first stage duty error and the
* chain's edge skew then move in opposite directions between ss and ff, and they cancel to within about one point.
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
cw_second second vss 1f ; 10 um m1
xn3 third second vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 third second vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
cw_third third vss 1f ; 10 um m1
xn4 out third vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sized for the clkbuf_16 input and 10 fF of wire
xp4 out third vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
cw_out out vss 2f ; 20 um m2 to the port
.ends outbuf

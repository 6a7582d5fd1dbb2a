* vco_dac
.subckt vco_dac vdd vss en d0 d1 d2 d3 iout

* enable
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xmep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* constant-gm reference, about 8 ua
* The current goes as 1/(mu r^2), so the hot slow corner (low mobility, high res) and the cold fast
* corner nearly cancel and one dac code holds the tank current at every corner.
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xm2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32 ; k = 4
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xrs src vss vss sky130_fd_pr__res_high_po w=0.35 l=8
cw_vbn vbn vss 5f ; 50 um m1 to the output legs

* start-up
xmsp kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1 ps=1 ; weak pull-up
xmsn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmsk vbp kick ks vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmse ks en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* binary legs, 3 ua a unit
xmu0 iout d0 s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xml0 s0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=2.08 ps=2.08
xmu1 iout d1 s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
xml1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=2 ad=0.87 as=0.87 pd=4.16 ps=4.16
xmu2 iout d2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xml2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16
xmu3 iout d3 s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=12.64 ps=12.64
xml3 s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=8 ad=3.48 as=3.48 pd=16.64 ps=16.64
.ends vco_dac

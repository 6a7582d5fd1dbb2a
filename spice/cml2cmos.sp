.subckt cml2cmos vdd vss en inp inn out

* enable
xm1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias reference
xm3 top enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 top vbias vss sky130_fd_pr__res_high_po w=0.35 l=40 ; 38 kohm
xr2 vbias nbias vss sky130_fd_pr__res_high_po w=0.35 l=17 ; 17 kohm, puts vbias 0.35 V above nbias
xm4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 uA, 1:10 to the tail
xm5 nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input coupling
xc2 gp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF against 4 fF of gate
xc3 gn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xr3 vbias gp vss sky130_fd_pr__res_high_po w=0.35 l=30 ; 29 kohm
xr4 vbias gn vss sky130_fd_pr__res_high_po w=0.35 l=30

* differential pair with mirror load
xm6 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.2 mA
xm7 mirror gp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 amp gn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 amp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds out high while disabled

* output inverters
xm12 mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm13 mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm14 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the first div_tspc clock
xm15 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_gp gp vss 1f ; 10 um m2
cw_gn gn vss 1f ; 10 um m2
cw_amp amp vss 1f ; 10 um m1
.ends cml2cmos

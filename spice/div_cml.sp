.subckt div_cml vdd vss en inp inn outp outn

* enable
xm1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias reference
xm3 top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 30 mV drop at 75 uA
xr1 top vclk vss sky130_fd_pr__res_high_po w=0.35 l=9.7 ; 10 kohm
xr2 vclk nbias vss sky130_fd_pr__res_high_po w=0.35 l=1.9 ; 2.7 kohm, lifts vclk 0.2 V above nbias
xm4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 75 uA, 1:8 to each tail
xm5 nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2 vclk vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* input coupling
xc3 cp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, ten times the clock gates
xc4 cn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr3 vclk cp vss sky130_fd_pr__res_high_po w=0.35 l=20.5 ; 20 kohm, 40 MHz corner with xc3
xr4 vclk cn vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* master latch
xm6 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 0.6 mA at tt
xm7 sense1 cp tail1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; steers the whole tail from 0.3 V peak
xm8 hold1 cn tail1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9 mp outp sense1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 mn outn sense1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 mn mp hold1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; w=3 did not hold state, loop gain below 1
xm12 mp mn hold1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr5 vdd mp vss sky130_fd_pr__res_high_po w=2 l=5.5 ; 1.09 kohm, 0.65 V swing at 0.6 mA; 900 ohm lost the state at ff and 125 C
xr6 vdd mn vss sky130_fd_pr__res_high_po w=2 l=5.5

* slave latch
xm13 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm14 sense2 cn tail2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm15 hold2 cp tail2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm16 outn mp sense2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 outp mn sense2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm18 outn outp hold2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm19 outp outn hold2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr7 vdd outp vss sky130_fd_pr__res_high_po w=2 l=5.5
xr8 vdd outn vss sky130_fd_pr__res_high_po w=2 l=5.5

cw_cp cp vss 2f ; 20 um m2
cw_cn cn vss 2f ; 20 um m2
cw_mp mp vss 2f ; 20 um m1
cw_mn mn vss 2f ; 20 um m1
.ends div_cml

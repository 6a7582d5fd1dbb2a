.subckt vmon vdd vss vctrl vlow vhigh
* thresholds, 0.35 V from either rail at 10 uA
xrl1 vdd high_ref vss sky130_fd_pr__res_high_po w=0.35 l=34.21
xrl2 high_ref low_ref vss sky130_fd_pr__res_high_po w=0.35 l=109.58
xrl3 low_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=34.21

* bias, about 3.3 uA a branch at tt
xrbn vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=300.54
xmbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator, pfet pair for an input near vss
xmlt low_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 low_diode vctrl low_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/id 10.6 (l=1 table), small to keep the load on vctrl low
xml2 low_out low_ref low_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmll1 low_diode low_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmll2 low_out low_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmli1n low_mid low_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long gates limit crowbar current near the trip
xmli1p low_mid low_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmli2n vlow_n low_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmli2p vlow_n low_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmli3n vlow vlow_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmli3p vlow vlow_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* high comparator, nfet pair under an lvt mirror
xmht high_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1 high_diode vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; vctrl on the diode side, so high_out rises with vctrl
xmh2 high_out high_ref high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhl1 high_diode high_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt holds the pair's drains above its gates less vth, so the pair stays saturated near vdd
xmhl2 high_out high_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhg high_gain high_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the mirror at the tail current, so it switches where high_out meets high_diode
xmhgs high_gain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhi1n high_mid high_gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhi1p high_mid high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhi2n vhigh_n high_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhi2p vhigh_n high_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhi3n vhigh vhigh_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmhi3p vhigh vhigh_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

cw_vctrl vctrl vss 3f ; 30 um m2
cw_vlow vlow vss 5f ; 50 um m2 to the logic
cw_vhigh vhigh vss 5f ; 50 um m2 to the logic
.ends vmon

.subckt vnear vdd vss vctrl vnear_low vnear_high
* thresholds, 0.1 V inside the vmon trips at tt, 5 uA
xrl1 vdd high_ref vss sky130_fd_pr__res_high_po w=0.35 l=85.8 ; tap 12 mV above 0.1 V inside vmon's, for this comparator's offset at tt
xrl2 high_ref low_ref vss sky130_fd_pr__res_high_po w=0.35 l=178.7
xrl3 low_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=88.1

* bias, about 3 uA a branch, as in vmon
xrbn vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=300.54
xmbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator, pfet pair
xmlt low_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1 low_diode vctrl low_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to keep the load on vctrl low
xml2 low_out low_ref low_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmll1 low_diode low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four times the area in vmon, where the mirror carries half of the trip variance
xmll2 low_out low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmli1n low_mid low_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long gates limit crowbar current near the trip
xmli1p low_mid low_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmli2n low_n low_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmli2p low_n low_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmli3n vnear_low low_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmli3p vnear_low low_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* high comparator, nfet pair
xmht high_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1 high_diode high_ref high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2 high_out vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhl1 high_diode high_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times the area in vmon, as in the low comparator
xmhl2 high_out high_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhi1n high_mid high_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhi1p high_mid high_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhi2n high_n high_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhi2p high_n high_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhi3n vnear_high high_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmhi3p vnear_high high_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

cw_vctrl vctrl vss 3f ; 30 um m2
cw_vnear_low vnear_low vss 5f ; 50 um m2 to the logic
cw_vnear_high vnear_high vss 5f ; 50 um m2 to the logic
.ends vnear

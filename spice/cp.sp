.subckt cp vdd vss en hold up upb dn dnb tr0 tr1 tr2 tr3 vctrl
* run when enabled and not held
xmhbn hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static control, minimum size
xmhbp hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn0 run_s en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrn1 run_n hold_n run_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp0 run_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp1 run_n hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrun run run_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrup run run_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt0n tr0_n tr0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt0p tr0_n tr0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1n tr1_n tr1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt1p tr1_n tr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2n tr2_n tr2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt2p tr2_n tr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3n tr3_n tr3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt3p tr3_n tr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold to vdd/2, switched divider
xmhtop htop hold_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.78 as=23.78 pd=175.9 ps=175.9 ; the divider draws about 1 mA, only while held
xrh1 htop vhalf vss sky130_fd_pr__res_high_po w=1.41 l=2.75 ; about 0.87 k each, stiff enough to settle vctrl inside the start-up wait
xrh2 vhalf hbot vss sky130_fd_pr__res_high_po w=1.41 l=2.75
xmhbot hbot hold vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; on-resistance matched to the top switch
xmhn vhalf hold vctrl vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=8.7 pd=63.48 ps=63.48
xmhp vhalf hold_n vctrl vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* reference voltage
xrv1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=97.9 ; vref just over vdd/2 sets 452 uA at code 8, so that the trim table with the charge gain sits inside the codes
xrv2 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=99.53
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* amplifier bias
xmbs bias_top run_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb bias_top nbias vss sky130_fd_pr__res_high_po w=0.35 l=99.53 ; about 11 uA
xmbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbo nbias run_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbm pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference current from vref across rref
xmat ref_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma1 ref_diode ref_top ref_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/id 18 (l=0.5 table) for a small offset
xma2 pgate vref ref_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal1 ref_diode ref_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmal2 pgate ref_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc pgate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF dominant pole
xmoff pgate run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref ref_top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=1.595 as=1.595 pd=14.19 ps=14.19 ; ten units, gm/id 7.7 (l=1 table)
xrr0 ref_top rref1 vss sky130_fd_pr__res_high_po w=0.35 l=9.08 ; four filter resistor units so icp times r tracks
xrr1 rref1 rref2 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xrr2 rref2 rref3 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xrr3 rref3 vss vss sky130_fd_pr__res_high_po w=0.35 l=9.08

* trim units of 5% each
xmu unit_base pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=12 ad=1.885 as=1.885 pd=16.77 ps=16.77 ; twelve fixed units
xmus itrim vss unit_base vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; dummy switch matches the trim legs
xmu0 unit0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0 itrim tr0_n unit0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmu1 unit1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
xms1 itrim tr1_n unit1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2 unit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45
xms2 itrim tr2_n unit2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3 unit3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=8 ad=1.305 as=1.305 pd=11.61 ps=11.61
xms3 itrim tr3_n unit3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current mirrors
xmnd itrim itrim vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 ; diode of the down sink
xmnoff itrim run_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnp pmirror itrim vss vss sky130_fd_pr__nfet_01v8 w=16.4 l=1 nf=4 ad=2.972 as=2.972 pd=21.95 ps=21.95 ; 2.5% wider for the lower vds of this leg and of the up source
xmpd pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 ; diode of the up source
xmpoff pmirror run vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup up_src pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=80 ad=46.98 as=46.98 pd=347.5 ps=347.5 ; gm/id 9.5 (l=1 table), long for up and down matching
xmdn dn_src itrim vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.78 as=23.78 pd=175.9 ps=175.9 ; gm/id 12.4 (l=1 table), leaves room for 0.3 V compliance

* switch gates, output switches parked off while the pump does not run
xmgun upb run so_gate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; every switch gate is fed through a transmission gate, so the pfd's switch order holds. The up output gate falls through the wide nfet and rises through the narrow pfet, so the up output switch turns on early and off late. Twice the old sizes loaded the pfd drivers into runt pulses
xmgup upb run_n so_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmguk so_gate run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgsn up run sd_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgsp up run_n sd_gate vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgsk sd_gate run_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; dump switches parked on
xmgdn dn run do_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the down output gate rises through the narrow pfet, so the down output switch turns on late and off early. With equal gates the down pulse carried about 8 fC more than the up pulse at tt
xmgdp dn run_n do_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgdk do_gate run_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgbn dnb run dd_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgbp dnb run_n dd_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgbk dd_gate run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
xmso vctrl so_gate up_src vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; pfet |vth| near 1 V leaves little overdrive, hence the width
xmsd dump sd_gate up_src vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmdo vctrl do_gate dn_src vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdd dump dd_gate dn_src vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dump buffer: complementary input pairs, the pfet pair folded into the nfet pair's mirror, class-A output
xmbnt bn_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 22 uA
xmbn1 bn_diode dump bn_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 ; gm/id 18.7 (l=0.5 table), carries vctrl from mid window to vdd - 0.35 V
xmbn2 stage1 vctrl bn_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmbnl1 bn_diode bn_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 ; lvt keeps the nfet pair's drains above vctrl - vth at the top of the window
xmbnl2 stage1 bn_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmbpt bp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 ; 22 uA
xmbp1 bp_left vctrl bp_tail bp_tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 ; own well on the tail, no body effect, carries vctrl down to 0.35 V
xmbp2 bp_right dump bp_tail bp_tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
xmbpl1 bp_left bp_left vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpl2 bp_right bp_right vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbf1 bn_diode bp_left vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbf2 stage1 bp_right vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbso stage1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbop dump stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 ; four load units, stays saturated at vdd - 0.35 V
xmbob dump nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45 ; 66 uA, more than the up and down difference at any trim code
xrbz stage1 bz vss sky130_fd_pr__res_high_po w=0.35 l=1.82 ; about 2 kohm moves the Miller zero into the left half plane
xcbc bz dump sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.9 pF, no overshoot on a 20 mV step at tt, ss and ff, where 0.85 pF gave 25 %
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

cw_vctrl vctrl vss 5f ; 50 um m2
cw_dump dump vss 3f ; 30 um m2
cw_stage1 stage1 vss 2f ; 20 um m1
cw_pgate pgate vss 4f ; 40 um m1
cw_so so_gate vss 2f ; 20 um m2
cw_sd sd_gate vss 2f ; 20 um m2
cw_do do_gate vss 2f ; 20 um m2
cw_dd dd_gate vss 2f ; 20 um m2
.ends cp

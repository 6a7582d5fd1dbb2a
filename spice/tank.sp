* tank
.subckt tank vdd vss outp outn vctrl ibias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14

* cross-coupled core, gates ac-coupled from the opposite node
xmn1 outp gn1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28 ; gm/id 16 at the 0.5 ma start-up bias (table l0p15)
xmn2 outn gn2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
xmp1 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.56 ps=178.56 ; gm/id 12 at the same bias (table l0p15)
xmp2 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.56 ps=178.56
xccn1 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; near the nmos gate capacitance
xccn2 outp gn2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xccp1 outn gp1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; near the pmos gate capacitance
xccp2 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* replicas
* The replicas are plain diodes behind their filters. With the replica on the core gate (amplitude
* sensing) the bias loop squegged with a period near 10 ns, so the gates see only the filtered voltage.
* Each pair of core gates shares a two-section filter. The first section, from both replicas into a
* large capacitor, puts the corner near 0.8 MHz, under the loop bandwidth, and its time constant of
* about 0.2 us still lets the bias settle inside the 1.05 us start-up wait. Through the 20 kohm second
* section each gate returns from a common-mode step of the tank within about 10 ns. The charge that it
* gives up moves the shared node by a few millivolts, and the opposite charges of a differential start
* cancel there.
xmrn1 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=2.18 ps=2.18 ; core/50
xrbn1 dn1 fn vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm, 40 kohm with xrbn2 into 5 pf
xrgn1 fn gn1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xmrn2 dn2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=2.18 ps=2.18
xrbn2 dn2 fn vss sky130_fd_pr__res_high_po w=0.35 l=80
xrgn2 fn gn2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcbn1 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; xcbn1 to xcbn4, 5 pf in 2500 um2
xcbn2 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbn3 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbn4 fn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmrp1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=3.78 ps=3.78 ; core/50
xrbp1 dp1 fp vss sky130_fd_pr__res_high_po w=0.35 l=53 ; 53 kohm, 26 kohm with xrbp2 into 7.6 pf
xrgp1 fp gp1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xmrp2 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=3.78 ps=3.78
xrbp2 dp2 fp vss sky130_fd_pr__res_high_po w=0.35 l=53
xrgp2 fp gp2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcbp1 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; xcbp1 to xcbp6, 7.6 pf in 3750 um2, larger for the larger pmos coupling capacitors
xcbp2 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbp3 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbp4 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbp5 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbp6 vdd fp sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* reference mirrors
xmpb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xmps1 dn1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=1 nf=1 ad=0.754 as=0.754 pd=3.18 ps=3.18 ; 0.65 of ibias, 14 ua at code 8, for start-up from rest in band 15 at ss
xmps2 dn2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=1 nf=1 ad=0.754 as=0.754 pd=3.18 ps=3.18
xmps3 nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xmps4 vref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmns1 dp1 nb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=1 nf=1 ad=0.377 as=0.377 pd=1.88 ps=1.88
xmns2 dp2 nb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=1 nf=1 ad=0.377 as=0.377 pd=1.88 ps=1.88
xmns3 vtap nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08 ; takes back the varactor replica current

* varactor bias
* The replica source sits at 0.39 vdd rather than vdd/2. The gate swing of about 0.6 V smears the
* c-v curve, and its steepest point under oscillation lands near vdd/2 only with this offset.
xrh1 vdd vtap vss sky130_fd_pr__res_high_po w=0.35 l=61
xrh2 vtap vss vss sky130_fd_pr__res_high_po w=0.35 l=39
xch vtap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xmrv vref vref vtap vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pull-up bias
xmns5 vpb nb vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38 ; 5.5 ua at code 8, long for low flicker noise
xmpd vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; low vdsat, the pull-ups see 0.2 to 0.9 v

* vr follower
* Every vctrl step couples onto the varactor gates through the varactor capacitance, and vr must
* return within about a nanosecond, so it is driven by a pmos follower and the replica only sets its
* level. xmpl lowers the replica by the follower's own vsg at the same current density.
* The follower passes the noise on its gate and on its pull-up's gate straight to the varactors, so both
* gates sit behind 0.2 us filters (corner near 0.8 MHz). The pull-up takes its gate from a reference of
* its own at 44 ua, which charges the filter at enable in about 40 ns, where the 5.5 ua of xmpd would
* take 0.3 us and pull vref with it.
xmps5 vref vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; feeds xmpl, 5.5 ua
xmpl vsl vsl vref vref sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 ; small, so a mismatch of xmps5 and xmns6 moves vref little
xmns6 vsl nb vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=3.38 ps=3.38 ; long for low flicker noise
xrs vsl vsh vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm into xcs1 and xcs2
xcs1 vsh vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; holds vsh against the follower's gate-source coupling
xcs2 vsh vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmf vss vsh vr vr sky130_fd_pr__pfet_01v8 w=768 l=0.25 nf=32 ad=222.72 as=222.72 pd=786.56 ps=786.56 ; 64 times xmpl, wide to keep gm/id high
xmns9 vpr nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=8 ad=1.16 as=1.16 pd=8.64 ps=8.64 ; 44 ua, fingers of 0.5 um as in the other nb mirrors
xmpr vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=66.32 ps=66.32 ; 8 times xmpd
xrpf vpr vpf vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm into xcpf1 and xcpf2, 2.5 pf in 1250 um2
xcpf1 vdd vpf sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcpf2 vdd vpf sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmpf vr vpf vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 nf=20 ad=148.48 as=148.48 pd=523.6 ps=523.6 ; 8 times xmpr, near 280 ua at code 8 with its drain 0.4 v from vdd

* varactors
* The varactor gates rest at vr and swing about 0.7 V above it, so the varactors sit in an isolated
* p-well (deep n-well at vdd) held at vb, which keeps every terminal pair under 1.95 V.
xcv1 outp gv1 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xrv1 vr gv1 vss sky130_fd_pr__res_high_po w=0.69 l=0.51 ; 0.76 kohm, so the gate settles with about 1 ns after a vctrl step; 0.51 is the shortest body the kit's rules allow
xmv1 vv gv1 vv vb sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=27.84 as=27.84 pd=105.28 ps=105.28 ; about 175 mhz/v near 4 ghz
xcv2 outn gv2 sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xrv2 vr gv2 vss sky130_fd_pr__res_high_po w=0.69 l=0.51
xmv2 vv gv2 vv vb sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=27.84 as=27.84 pd=105.28 ps=105.28

* varactor well
* The varactors' junctions couple each vctrl step onto vb, so vb is driven by a follower. It sits
* near 0.42 V at tt, and higher would raise the least capacitance and cut the tuning range.
xrb1 vdd vbg vss sky130_fd_pr__res_high_po w=0.35 l=72
xrb2 vbg vss vss sky130_fd_pr__res_high_po w=0.35 l=128
xcbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmbf vdd vbg vb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xmns8 vb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64 ; 8 times nb, 150 ua at tt
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; holds vb against the ripple at twice the oscillator frequency
* The p-well's junction to the deep n-well (about 300 um2 and 70 um around the varactors and their taps)
* stays reverse-biased by 1.2 to 1.4 V. The kit's pw2dn diode gives it 96, 117 and 72 fF at tt, ss and ff by
* .ac, against 0.8 pF of xcb on vb. Magic extracts no device for it, so the schematic leaves it out, and the
* extraction carries the well overlap as wiring (about 52 fF from vb to vdd).

* vctrl filter
* The varactors' charge puts a ripple of up to 150 mV peak to peak at twice the oscillator frequency on
* an unfiltered vctrl, and 0.5 kohm against the loop's own capacitance takes it to 11 to 27 mV. Its pole
* with the varactors lies near 500 mhz, far above the loop bandwidth.
xrf vctrl vv vss sky130_fd_pr__res_high_po w=1.41 l=1

* fixed capacitance
xcfp outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; band 0 near 4.32 ghz at tt with the drawn tank's wiring
xcfn outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bank supply
* The open bank plates hold about 3 pf on vmid and the start-up swing pulls it down, so a pmos
* follower drives vmid from the divider through a replica like the one on vr.
xrm1 vdd vmtap vss sky130_fd_pr__res_high_po w=0.35 l=100
xrm2 vmtap vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xcm vmtap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xmps6 vmtap vpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 ; feeds xmml, 1.4 ua
xmml vml vml vmtap vmtap sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xmns7 vml nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcml vml vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmmf vss vml vmid vmid sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=66.32 ps=66.32 ; 16 times xmml
xmpm vmid vpb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32 ; 4 times xmpd, 22 ua

* bank
* An open switch rests at vmid rather than vdd, so its drain stays below 1.95 V to the gate while the
* tank swings it and no junction is forward-biased on the low crest.
xmbp0 tb0 t0 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba0 outp ba0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 ; about 46 mhz a step at tt
xcbb0 outn bb0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw0 ba0 t0 bb0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba0 ba0 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm, so an open plate loads the tank a fifth as much and still reaches vmid in about 6 ns
xrbb0 bb0 tb0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp1 tb1 t1 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba1 outp ba1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb1 outn bb1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw1 ba1 t1 bb1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba1 ba1 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb1 bb1 tb1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp2 tb2 t2 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba2 outp ba2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb2 outn bb2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw2 ba2 t2 bb2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba2 ba2 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb2 bb2 tb2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp3 tb3 t3 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba3 outp ba3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb3 outn bb3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw3 ba3 t3 bb3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba3 ba3 tb3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb3 bb3 tb3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp4 tb4 t4 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba4 outp ba4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb4 outn bb4 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw4 ba4 t4 bb4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba4 ba4 tb4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb4 bb4 tb4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp5 tb5 t5 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn5 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba5 outp ba5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb5 outn bb5 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw5 ba5 t5 bb5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba5 ba5 tb5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb5 bb5 tb5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp6 tb6 t6 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn6 tb6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba6 outp ba6 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb6 outn bb6 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw6 ba6 t6 bb6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba6 ba6 tb6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb6 bb6 tb6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp7 tb7 t7 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn7 tb7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba7 outp ba7 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb7 outn bb7 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw7 ba7 t7 bb7 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba7 ba7 tb7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb7 bb7 tb7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp8 tb8 t8 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn8 tb8 t8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba8 outp ba8 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb8 outn bb8 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw8 ba8 t8 bb8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba8 ba8 tb8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb8 bb8 tb8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp9 tb9 t9 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn9 tb9 t9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba9 outp ba9 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb9 outn bb9 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw9 ba9 t9 bb9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba9 ba9 tb9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb9 bb9 tb9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp10 tb10 t10 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn10 tb10 t10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba10 outp ba10 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb10 outn bb10 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw10 ba10 t10 bb10 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba10 ba10 tb10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb10 bb10 tb10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp11 tb11 t11 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn11 tb11 t11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba11 outp ba11 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb11 outn bb11 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw11 ba11 t11 bb11 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba11 ba11 tb11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb11 bb11 tb11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp12 tb12 t12 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn12 tb12 t12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba12 outp ba12 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb12 outn bb12 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw12 ba12 t12 bb12 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba12 ba12 tb12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb12 bb12 tb12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp13 tb13 t13 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn13 tb13 t13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba13 outp ba13 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb13 outn bb13 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw13 ba13 t13 bb13 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba13 ba13 tb13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb13 bb13 tb13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xmbp14 tb14 t14 vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xmbn14 tb14 t14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
xcba14 outp ba14 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcbb14 outn bb14 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xmsw14 ba14 t14 bb14 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
xrba14 ba14 tb14 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb14 bb14 tb14 vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends tank
